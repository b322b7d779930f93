| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| FREF_T rise from 20 to 80 % into the TDC | at most 15 | 3.712 | ps | ss_cap_low temp=100.0 | 3.712 | 3.712 | met on the schematic |
| FREF_R rise after FREF_T rise, the one farther from 50 ps of two cycles | at least 40, at most 60 | 61.204 | ps | ss_cap_low temp=100.0 | 61.204 | 61.204 | missed on the schematic |
