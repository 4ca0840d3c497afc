| Figure | Limit | Schematic, worst (corner) | Extracted core, worst (corner) |
|---|---|---|---|
| settling, 1.6 V step | 200 ns | 112.1 ns (ss_hot) | 95.1 ns (ss_cold) |
| DC open-loop gain | 105 dB | 134.9 dB (ss_hot) | 134.8 dB (ss_hot) |
| differential phase margin | 60 deg | 69.5 deg (ff_cold) | 65.4 deg (ff_cold) |
| common-mode phase margin | 60 deg | 76.6 deg (ff_cold) | 76.0 deg (ff_cold) |
| AuxN loop phase margin | 45 deg | 71.9 deg (ff_cold) | 68.2 deg (ff_cold) |
| AuxP loop phase margin | 45 deg | 50.5 deg (ff_cold) | 51.2 deg (ff_cold) |
| AuxN doublet settling | 100 ns | 51.9 ns (ss_hot) | 55.6 ns (tt) |
| AuxP doublet settling | 100 ns | 44.3 ns (ss_hot) | 46.4 ns (ss_hot) |
