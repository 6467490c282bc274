# Figures before extraction

runs/signoff.schematic.csv and runs/signoff.schematic.table.md are spec/values.csv and spec/table.md as `signoff run signoff/donq.toml` wrote them in the CI run recorded in runs/signoff.ci.txt (a clean clone of commit 7044ad1, 2026-12-21). Every figure there was simulated on the schematic of qvco_core, with its estimated wire loads, before the core was drawn. They are kept as the "before extraction" column of the datasheet and the README.
