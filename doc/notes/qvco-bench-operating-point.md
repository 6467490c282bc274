# QVCO: false operating point between runs

- Seen: the second transient in a .control loop gave a different frequency, a 1.6 mA lower supply current and a slowly changing swing for the same band and vctrl.
- Cause: its operating point started from the last time point of the first run, fell back to gmin stepping and settled on a false solution with the tank nodes at vdd.
- Fix: the bench calls reset before every point, and the deck sets itl1 = 500 and gminsteps = 0 so that the operating point converges by plain Newton iteration.
