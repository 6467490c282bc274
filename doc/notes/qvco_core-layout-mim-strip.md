# qvco_core layout: MIM bottom-plate strip

The first LVS run found bank node aqn3 (and its mirrors aip3, ain3, aqp3) on its own trunk, so each MSB capacitor showed up as a shorted dummy and its bias resistor as a resistor with both ends on the tank node.

Cause: the kit's MIM generator always draws a metal4 strip over its bottom-plate contact along one side of the capacitor, and `bconnect 0` does not remove it. The metal4 line that took the tank end of two bias resistors to the trunk ran along the bottom edge of the MSB capacitor and touched that strip.

Fix: the tank ends of those two resistors now sit 0.6 um lower on their pads, so the metal4 line passes 0.4 um clear of the strip. Every metal4 route in the script keeps clear of the strip side of each capacitor.
