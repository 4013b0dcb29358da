| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Least overlap of adjacent band codes | at least 50 | 113.85 | MHz | ss_cold | 113.85 | 171.92 | met on the schematic |
| Peak collector-emitter voltage of any npn13G2 at 1.32 V | at most 1.5 | 1.2454 V | V | ff_hot | 1.2362 | 1.2454 | met on the schematic |
