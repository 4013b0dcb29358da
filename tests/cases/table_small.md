| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole VCO oscillates in band, band code 3, mid-tune, every corner | at least 5.09, at most 5.91 | 5.1772 | GHz | ss_cold | 5.1772 | 5.5121 | met on the schematic |
| Stretch: supply pushing | at most 10 | 9.1317 | MHz/V | ff_hot | 0.99016 | 9.1317 | met on the schematic (stretch) |
| Phase noise at 1 MHz offset from 5.85 GHz, Leeson estimate of the model | at most -100 |  | dBc/Hz |  |  |  | not measured |
