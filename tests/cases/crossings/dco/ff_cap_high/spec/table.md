| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| lowest frequency, every band and fine capacitor on | at most 3 |  | GHz |  |  |  | not measured |
| highest frequency, every band and fine capacitor off | at least 4.5 |  | GHz |  |  |  | not measured |
| least overlap of adjacent bands, as a share of their spacing, over bands that reach 3.0 to 4.5 GHz | at least 30 |  | % |  |  |  | not measured |
| every fine unit out less every unit in, at the band nearest 4.5 GHz | at least 120 |  | MHz |  |  |  | not measured |
| largest fall of frequency from one fine code to the next, at the band nearest 4.5 GHz | at most 2.5 |  | MHz |  |  |  | not measured |
| neighbouring band codes, from above 4.5 GHz to below 3.0 GHz, whose frequency does not fall with the code | at most 0 |  |  |  |  |  | not measured |
| fine steps at the band nearest 4.5 GHz that do not lower the frequency | at most 0 |  |  |  |  |  | not measured |
| duty cycle at DCO_T into the TDC, worst cycle, band nearest 4.5 GHz | at least 48, at most 52 |  | % |  |  |  | not measured |
| duty cycle at DCO_T into the TDC, worst cycle, band nearest 3.0 GHz | at least 48, at most 52 |  | % |  |  |  | not measured |
