# faults run of 2026-12-22

Each planted circuit fault was applied with `git apply` to a clone of the
project (build/layout and build/rtl copied in) and its row rerun with
`signoff sim signoff/hubcat.toml BENCH --corner CORNER -j 1`, one corner at a
time, beside the same runs on an unpatched clone. The clones were at commits
296a93a and 94a62b3, which differ only in the tree bench's wrdata of its AC
magnitude. The tree bench simulates the extracted slice and every other block
as its schematic, and the bias bench the schematic of the bias block. The CPU
time is the user time of the signoff sim command.

## 1 Circuit faults

| Fault | Row | Corner | Figure with the fault | Figure without | CPU with | CPU without |
|---|---|---|---|---|---|---|
| follower_on_drop | tree_bw (at least 8 GHz) | tt | 1.400 GHz | 19.446 GHz | 84 s | 68 s |
| follower_on_drop | tree_bw (at least 8 GHz) | slow | 1.242 GHz | 22.650 GHz | 67 s | 67 s |
| follower_on_drop | tree_bw (at least 8 GHz) | fast | 1.593 GHz | 17.130 GHz | 63 s | 57 s |
| bias_compensation | bias_stability (at least 45 deg) | tt | 28.75 deg | 83.29 deg | 1.7 s | 1.4 s |
| bias_compensation | bias_stability (at least 45 deg) | slow | 29.13 deg | 84.30 deg | 1.3 s | 1.4 s |
| bias_compensation | bias_stability (at least 45 deg) | fast | 27.09 deg | 81.57 deg | 1.4 s | 1.4 s |

With follower_on_drop the low-frequency gain stayed at -6.03 dB at tt (-6.02 dB
without) and tree_hd3 stayed met (-67.1 dBc at tt). `signoff run
signoff/hubcat.toml --only faults -j 1` on commit 8550804 planted both faults
and gave the same figures (tree_bw 1.2419 to 1.5932 GHz, bias_stability 27.087
to 29.133 deg, 3 outside each). Its clean comparison run, which reruns every
row of the specification in that mode, was stopped there. The faults check of
the sign-off run of commit 1e77c64 (`bash .ci/run` in a clean clone) passed 3
of 3 items in 105 s: each planted fault, the logic one included, failed its row.

## 2 Logic fault

majority_outer_pair was applied in the same way. The patched encoder compiled
under Icarus (`iverilog -g2012`) and under Verilator 5.046 (`verilator
--lint-only` and `verilator --cc --build`), and tests/test_encoder.sh printed
unknown_outputs = 0 and failures = 7 (failures = 0 without the patch). Its row,
logic_bench, waits for the self-checking encoder bench.
