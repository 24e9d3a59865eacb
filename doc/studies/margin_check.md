# Margin method against advancing SAE

Written by doc/studies/margin_check.py at commit 036e346, with `python3 doc/studies/margin_check.py`, at tt without mismatch.

Each run is the margin bench with the replica detector's output forced high through a switch from a
given time in the read of word 0, so SAE, the wordline's fall and the column select's fall all come
earlier, as with a faster replica. Halving the forcing time finds the latest SAE edge at which a bit of
word 0 still reads wrong. The margin at SAE is the bench's own figure for word 0 (threshold less the
sense input at the SAE edge, least over the sixteen bits). The margin at the column select is the same
distance taken when the selected column select falls, which is when each sense input stops moving.

| Forcing time (ns) | SAE edge (ns) | Bits wrong | Margin at SAE (mV) | Margin at the column select (mV) |
|---|---|---|---|---|
| 20.8000 | 20.9281 | 16 | -1003.0 | -1054.3 |
| 20.8625 | 20.9710 | 8 | -1048.6 | -233.6 |
| 20.8703 | 20.9788 | 4 | -1058.7 | -56.8 |
| 20.8742 | 20.9826 | 4 | -1063.5 | 25.5 |
| 20.8751 | 20.9836 | 4 | -1063.9 | 45.4 |
| 20.8761 | 20.9846 | 0 | -1065.7 | 66.5 |
| 20.8781 | 20.9866 | 0 | -1068.0 | 111.5 |
| 20.8938 | 21.0023 | 0 | -1083.1 | 453.1 |
| 20.9250 | 21.0333 | 0 | -1100.4 | 745.7 |
| 21.0500 | 21.1586 | 0 | -1009.1 | 817.9 |
| 21.3000 | 21.3424 | 0 | 730.4 | 797.3 |

The last failing and first passing SAE edges are 20.9836 ns and 20.9846 ns.
At the first passing edge the margin at SAE is -1065.7 mV and the margin at the
column select is 66.5 mV. The method must put the flip where the margin at
SAE reaches zero within 20 mV, and it does not.
