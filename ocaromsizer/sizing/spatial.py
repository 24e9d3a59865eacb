"""Within-die spatial variability of threshold voltage"""

import math
from dataclasses import dataclass

import numpy as np

from .uncertainty import whitening

# The architecture's stated settings
SIGMA_V = 0.010
LAMBDA_UM = 50.0


class SpatialError(ValueError):
    pass


@dataclass(frozen=True)
class Spatial:
    """cov(i, j) = sigma_i sigma_j rho(d_ij) with rho(d) = exp(-d / lambda)."""

    sigma: float = SIGMA_V
    length: float = LAMBDA_UM

    def __post_init__(self):
        if not (math.isfinite(self.sigma) and self.sigma >= 0):
            raise SpatialError(f"sigma = {self.sigma:g} V must be finite and not negative")
        if not (math.isfinite(self.length) and self.length > 0):
            raise SpatialError(f"lambda = {self.length:g} um must be finite and positive")

    def settings(self):
        return f"spatial model: sigma {self.sigma * 1e3:g} mV, correlation length lambda {self.length:g} um"

    def rho(self, distance):
        """Correlation at a distance in um."""
        distance = np.asarray(distance, dtype=float)
        if np.any(distance < 0) or not np.all(np.isfinite(distance)):
            raise SpatialError("distances must be finite and not negative")
        return np.exp(-distance / self.length)

    def covariance(self, points, sigmas=None):
        """Covariance in V^2 of the offsets at points (n by 2, um), each with its own sigma or the model's."""
        points = np.atleast_2d(np.asarray(points, dtype=float))
        if points.ndim != 2 or points.shape[1] != 2 or not len(points):
            raise SpatialError("points must be a list of (x, y) in um")
        if not np.all(np.isfinite(points)):
            raise SpatialError("points must be finite")
        sigmas = np.full(len(points), self.sigma) if sigmas is None else np.asarray(sigmas, dtype=float)
        if sigmas.shape != (len(points),) or np.any(sigmas < 0) or not np.all(np.isfinite(sigmas)):
            raise SpatialError(f"{len(points)} points need as many finite sigmas that are not negative")
        distance = np.hypot(points[:, None, 0] - points[None, :, 0], points[:, None, 1] - points[None, :, 1])
        return np.outer(sigmas, sigmas) * self.rho(distance)

    def draw(self, points, count, generator):
        """count draws of the offsets at points, one row each, through a symmetric square root."""
        if not isinstance(generator, np.random.Generator):
            raise SpatialError("draws need a numpy Generator built from a seed")
        root = whitening(self.covariance(points))
        return generator.standard_normal((count, len(root))) @ root.T


def group_centres(centres, members):
    """Each group's centre, the mean of its devices' gate centres; members maps a group to its device paths."""
    places = {device: (x, y) for device, x, y in centres}
    found = {}
    for group, devices in members.items():
        missing = [device for device in devices if device not in places]
        if not devices or missing:
            raise SpatialError(f"group {group}: no coordinate for {', '.join(missing) or 'any device'}")
        found[group] = tuple(np.mean([places[device] for device in devices], axis=0))
    return found


def group_covariance(model, centres, groups):
    """The spatial term of the group offsets' covariance, in V^2, in the order of groups."""
    missing = [group for group in groups if group not in centres]
    if missing:
        raise SpatialError(f"no centre for group {', '.join(missing)}")
    return model.covariance([centres[group] for group in groups])
