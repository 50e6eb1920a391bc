# Converter truncation tolerance at typical

With d_cosim in the deck, ngspice cuts the truncation tolerance of every
device to 1 ("Reducing trtol to 1 for xspice 'A' devices"). The converter was
run twice at tt on the repaired circuit, the same netlists and the same deck
except for `.option xtrtol=7`, by `signoff sim signoff/hubcat.toml convert
--corner tt -j 1` on commit 95f70bb (the repaired blocks merged) and on a
copy of it with the option added. Both are schematic runs with KLU.

| Setting | CPU time | Codes | Aperture | code_error_max | ENOB | Capture margin | Forward Vbc |
|---|---|---|---|---|---|---|---|
| trtol 1 (default with d_cosim) | 508 s | 64 | -22.5 ps | 1 | 2.883 | 235.5 ps | 0.456 V |
| xtrtol = 7 | 316 s | 64 | -22.5 ps | 1 | 2.883 | 235.0 ps | 0.459 V |

Both runs gave the same record:

```
7 0 7 1 6 1 6 2 5 2 5 3 4 4 3 4 3 5 2 5 1 6 1 6 0 7 0 7 0 7 0 7
0 7 0 6 1 6 1 5 2 5 2 4 3 3 4 3 4 2 5 2 6 1 6 1 7 0 7 0 7 0 7 0
```

The convert bench keeps xtrtol = 7. On the first cut the same option stopped
the transient within 50 ps in the saturated bias helpers, which the repaired
bias no longer has.
