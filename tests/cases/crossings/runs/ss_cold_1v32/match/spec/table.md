| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S11 at the RF pin, worst over 3.1 to 4.8 GHz, 150 fF pad, extracted core | at most -8 | -11.2 | dB | ss_cold_1v32 | -11.2 | -11.2 | met on the schematic |
| stretch: S11 at the RF pin, worst over 3.1 to 4.8 GHz | at most -10 | -11.2 | dB | ss_cold_1v32 | -11.2 | -11.2 | met on the schematic (stretch) |
