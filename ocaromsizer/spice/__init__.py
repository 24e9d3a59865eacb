"""ngspice runs of the project's own checks"""
