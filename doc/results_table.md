| Figure | Limit | Schematic, worst (corner) | Extracted core, worst (corner) |
|---|---|---|---|
| settling, 1.6 V step | 200 ns | 115.8 ns (ss_cold) | 121.8 ns (ss_cold) |
| DC open-loop gain | 105 dB | 134.9 dB (ss_hot) | 134.8 dB (ss_hot) |
| differential phase margin | 60 deg | 83.1 deg (ff_cold) | 81.7 deg (ff_cold) |
| common-mode phase margin | 60 deg | 65.3 deg (ff_cold) | 64.9 deg (ff_cold) |
| AuxN loop phase margin | 45 deg | 71.6 deg (ff_cold) | 68.3 deg (ff_cold) |
| AuxP loop phase margin | 45 deg | 49.7 deg (ff_cold) | 50.6 deg (ff_cold) |
| AuxN doublet settling | 100 ns | 64.9 ns (ss_hot) | 72.6 ns (tt) |
| AuxP doublet settling | 100 ns | 52.9 ns (tt) | 68.6 ns (ss_hot) |
