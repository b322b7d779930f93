| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| slower of the 20 to 80 % edges of CLK_OUT on the 60 fF spine | at most 25 | 18.988 | ps | ss_cold temp=0.0 | 18.988 | 18.988 | met on the schematic |
| duty cycle of CLK_OUT over eight cycles at 4.5 GHz | at least 45, at most 55 | 50.407 | % | ss_cold temp=0.0 | 50.407 | 50.407 | met on the schematic |
