# corners run of 2026-12-22

Made by `make corners` on commit 0123abc by benches/record.py.

## 1 Rows

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| tree HD3 at 1 GHz and full scale | at most -38 | -66.31 | dBc | slow | -70.12 | -66.31 | met on the schematic |

## 2 Verdicts printed by signoff

```
tree tt: hd3_dbc=-69.37
```

## 3 Figures of every run

| Bench | Run | Figure | Value |
|---|---|---|---|
| convert | fast | aperture_ps | -48.5 |
| convert | slow | aperture_ps | -45.0 |
| convert | tt | aperture_ps | -41.5 |
| power | tt | total_mw | 285.23 |
| power | tt | note | gmin stepping |
