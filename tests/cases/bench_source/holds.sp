test deck that reaches the core through an included level
.include level.spice
xosc a b c osc
.end
