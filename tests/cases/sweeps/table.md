| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Charge pump up against down current over VCTRL 0.20 to 0.45 V, switches held (schematic transistors, block bench) | at most 2 | 1.1839 | % | ff cscale=1.2 rscale=1.2 temp=125.0 vdd=0.665 | 1.1839 | 1.1839 | met on the schematic |
| FBB against REFB offset at which a cycle leaves no charge on VCTRL (schematic transistors, block bench) | at most 1 | 0.9967 | ps | ff cscale=1.2 rscale=1.2 temp=125.0 vdd=0.665 | 0.9967 | 0.9967 | met on the schematic |
