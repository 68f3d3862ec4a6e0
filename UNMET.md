# Figures not yet met

Written by `make report` from the post-layout characterisation; CI prints it on every run.
Comparisons with the kit's sg13g2_LevelUp (extracted from the kit GDS by the same Magic flow)
at 10 fF and 0.1 ns input slew. No release is cut while a row remains.
'not measured': the flow cannot measure that cell's figures yet (no layout, or no bench or report for its kind).

| cell | corner | figure | target | today | issue |
|---|---|---|---|---|---|
| aeio_dfft_x1 | - | worse-edge minimum D-to-Q | <= 1 x kit | not measured | #5 |
| aeio_dfft_x1 | - | energy per bit | <= 0.7 x kit | not measured | #5 |
| aeio_dfft_x1 | - | clock-driver energy per bit | <= 0.5 x kit | not measured | #5 |
| aeio_dfft_x1 | - | C_CLK | <= 1 x kit | not measured | #5 |
| aeio_dfft_x1 | - | internal race immunity | >= 0.05 ns | not measured | #5 |
| aeio_lsup_x1 | tt | rise delay | <= 0.5 x kit (0.3389 ns) | 0.428 ns (0.63 x) | #2 |
| aeio_lsup_x1 | tt | fall delay | <= 0.5 x kit (0.3952 ns) | 0.5629 ns (0.71 x) | #2 |
| aeio_lsup_x1 | tt | energy per cycle | <= 0.35 x kit (0.3463 pJ) | 0.6365 pJ (0.64 x) | #2 |
| aeio_lsup_x1 | ss | rise delay | <= 0.5 x kit (0.8501 ns) | 1.069 ns (0.63 x) | #2 |
| aeio_lsup_x1 | ss | fall delay | <= 0.5 x kit (0.8122 ns) | 1.004 ns (0.62 x) | #2 |
| aeio_lsup_x1 | ss | energy per cycle | <= 0.35 x kit (0.3279 pJ) | 0.6015 pJ (0.64 x) | #2 |
| aeio_lsup_x1 | - | device region | <= 1 x kit (95.19 um2) | 203.3 um2 (2.14 x) | #2 |
