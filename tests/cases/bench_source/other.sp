test deck without the core
xpump a b c cp
.end
