| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Slicer residual offset after trim (schematic) | at most 10 | 7.25 | mV | ss | 3.125 | 7.25 | met on the schematic |
| Slicer clock to output (schematic) | at most 60 | 46.5 | ps | ss | 46.5 | 46.5 | met on the schematic |
| Lock after offset calibration (model) | at most 2000 | 864 | UI | ss | 640 | 864 | met on the schematic |
| Errors end after a 1 us idle (model) | at most 256 |  | UI |  |  |  | not measured |
