# QVCO: floating bank switch nodes

- Seen: with the switch nodes of an off bank bit left floating (pull-down only when on), the nodes swung to -0.7 V and their DC level crept upward for over 20 ns. The frequency crept with it.
- Cause: the 0.8 V single-ended tank swing couples almost fully through the bank capacitor, so the off switch and the pull-down conduct on every negative peak and pump the node slowly.
- Fix: each switch node is biased to its own tank node through 100 kohm, so the off node swings around the tank common mode and never reaches vss. The switch is lvt because its nodes now sit at 0.9 V.
