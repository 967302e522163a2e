| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| conversion gain from a transient FFT, LO 0.6 V peak differential, 1 pF on each baseband output, extracted core | at least 14 | 13.2 | dB | ss_cold_1v32 flo=4500000000.0 | 13.2 | 15.3 | missed on the schematic |
| conversion gain at the typical corner | at least 14 | 13.2 | dB | ss_cold_1v32 flo=4500000000.0 | 13.2 | 15.3 | missed on the schematic |
