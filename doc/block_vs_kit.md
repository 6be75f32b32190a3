# datapath_block: our cells against the kit's cells only

Written by `make block-kit-reference` (`python -m redit.flowrun datapath_block --reference`); every figure comes from the two runs' files, none is typed. tests/test_60_flow.py re-derives the ours column from the CI run.

- ours: the kit's cells of our functions dont_use, our library (fingerprint `2affabbae57b`, redit.flowrun.library_fingerprint) loaded; synthesis, buffering, resizing and CTS use ours.
- kit only: our library not loaded, no kit cell dont_use beyond the platform's list; the same buffers named where the flow names one (their kit twins).
- same Verilog, SDC, floorplan, OR_SEED 42; ORFS on NUM_CORES 4. STA: OpenSTA standalone with 6_final.spef at typ, slow, fast (SPEC.md "Timing environment"). Power: OpenSTA report_power at typ, set_power_activity -global and -input -activity 0.1.

| figure | ours | kit only |
|---|---|---|
| cells (no fill) | 287 | 299 |
| cells of our 11 functions | 153 | 171 |
| cell area, Liberty (um2) | 4065.77 | 4172.97 |
| design area, OpenROAD (um2) | 4066 | 4173 |
| worst setup slack typ (ns) | 2.294 | 2.420 |
| worst setup slack slow (ns) | 0.760 | 0.974 |
| worst setup slack fast (ns) | 3.198 | 3.261 |
| worst hold slack typ (ns) | 0.302 | 0.272 |
| worst hold slack slow (ns) | 0.507 | 0.460 |
| worst hold slack fast (ns) | 0.181 | 0.162 |
| power total, typ (uW) | 500.093 | 505.941 |
| power internal, typ (uW) | 393.955 | 400.896 |
| power switching, typ (uW) | 106.087 | 104.994 |
| power leakage, typ (uW) | 0.050 | 0.051 |
| detailed router violations | 0 | 0 |
| DRC markers (run_drc.py --no_density) | 0 | 0 |
| LVS | MATCH | MATCH |

Cells of our functions (ours: redit_*, kit only: its sg13g2_* twin):

| function | ours | kit only |
|---|---|---|
| inv_1 | 13 | 12 |
| inv_2 | 1 | 1 |
| buf_1 | 38 | 50 |
| buf_2 | 6 | 9 |
| nand2_1 | 21 | 23 |
| nor2_1 | 27 | 26 |
| or2_1 | 2 | 3 |
| and2_1 | 1 | 5 |
| xor2_1 | 8 | 8 |
| xnor2_1 | 17 | 17 |
| mux2_1 | 19 | 17 |

Every master in 6_final.v (no fill):

| master | ours | kit only |
|---|---|---|
| redit_and2_1 | 1 | 0 |
| redit_buf_1 | 38 | 0 |
| redit_buf_2 | 6 | 0 |
| redit_inv_1 | 13 | 0 |
| redit_inv_2 | 1 | 0 |
| redit_mux2_1 | 19 | 0 |
| redit_nand2_1 | 21 | 0 |
| redit_nor2_1 | 27 | 0 |
| redit_or2_1 | 2 | 0 |
| redit_xnor2_1 | 17 | 0 |
| redit_xor2_1 | 8 | 0 |
| sg13g2_a21o_1 | 2 | 3 |
| sg13g2_a21oi_1 | 14 | 18 |
| sg13g2_a221oi_1 | 6 | 11 |
| sg13g2_a22oi_1 | 8 | 4 |
| sg13g2_and2_1 | 0 | 5 |
| sg13g2_and3_1 | 1 | 1 |
| sg13g2_and4_2 | 1 | 1 |
| sg13g2_buf_1 | 0 | 50 |
| sg13g2_buf_2 | 0 | 9 |
| sg13g2_dfrbpq_1 | 31 | 31 |
| sg13g2_inv_1 | 0 | 12 |
| sg13g2_inv_2 | 0 | 1 |
| sg13g2_mux2_1 | 0 | 17 |
| sg13g2_mux2_2 | 5 | 3 |
| sg13g2_nand2_1 | 0 | 23 |
| sg13g2_nand2b_1 | 10 | 7 |
| sg13g2_nand2b_2 | 1 | 2 |
| sg13g2_nand3_1 | 5 | 3 |
| sg13g2_nand3b_1 | 2 | 2 |
| sg13g2_nand4_1 | 2 | 1 |
| sg13g2_nor2_1 | 0 | 26 |
| sg13g2_nor2b_1 | 8 | 4 |
| sg13g2_nor2b_2 | 1 | 0 |
| sg13g2_nor3_1 | 10 | 6 |
| sg13g2_nor4_1 | 2 | 1 |
| sg13g2_o21ai_1 | 23 | 27 |
| sg13g2_or2_1 | 0 | 3 |
| sg13g2_or3_1 | 2 | 1 |
| sg13g2_or3_2 | 0 | 1 |
| sg13g2_or4_1 | 0 | 1 |
| sg13g2_xnor2_1 | 0 | 17 |
| sg13g2_xor2_1 | 0 | 8 |

Wall time in seconds on 4 cores (not compared by any test):

| step | ours | kit only |
|---|---|---|
| ORFS synth..GDS + CDL | 118 | 105 |
| of which routing (ORFS stage 5) | 84 | 75 |
| drc | 42 | 51 |
| lvs | 7 | 9 |
| sta | 0 | 1 |
