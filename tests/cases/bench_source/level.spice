.subckt osc a b c
xcore a b c qvco_core
.ends osc
