| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| tree -3 dB bandwidth to the drawn slice's preamp input, six preamps as loads | at least 8 | 17.13 | GHz | fast | 17.13 | 22.65 | met on the schematic |
| phase margin of the beta-helper bias loop, full VB load, IREF source of 0 and 1 pF | at least 45 | 28.7 | deg | tt | 28.7 | 81.6 | missed on the schematic |
| fitted threshold step at the pins, positive and near one LSB | at least 40, at most 60 |  | mV |  |  |  | not measured |
| enob_stretch | at least 2.8 | 2.603 | bit | fast | 2.603 | 2.739 | missed on the schematic (stretch) |
