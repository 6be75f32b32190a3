# redit_mux2_1 beside the kit's sg13g2_mux2_1

Same ngspice bench for both (redit.char.kitcompare): input slew 50 ps (20-80%), load 10 fF, delays at 50% VDD, worst sensitising state per arc. Corners: typ = mos_tt 1.2 V 27 C, slow = mos_ss 1.08 V 125 C, fast = mos_ff 1.32 V -40 C, hot = mos_ss 1.08 V 150 C.
Our netlist: `redit_mux2_1_pex.spice`. Kit: its schematic (sg13g2_stdcell.spice, no parasitics) and its layout through the same Magic extraction as ours (`kit pex`). Compare like with like: ours/kit pex.
The last column is the kit's own Liberty at the same point (typ file at 25 C), from its unconditional timing group; for S that group is not the worst state, so it reads lower than the bench.

| corner | arc | edge | ours ps | kit pex ps | ours/kit pex | kit schematic ps | kit Liberty ps |
|---|---|---|---|---|---|---|---|
| typ | A0->X | rise | 137.7 | 132.7 | 1.037 | 117.5 | 119.8 |
| typ | A0->X | fall | 146.9 | 162.5 | 0.903 | 143.4 | 140.0 |
| typ | S->X | rise | 170.7 | 184.5 | 0.925 | 154.4 | 121.9 |
| typ | S->X | fall | 189.8 | 214.6 | 0.884 | 179.8 | 147.0 |
| slow | A0->X | rise | 210.6 | 203.4 | 1.035 | 178.9 | 180.3 |
| slow | A0->X | fall | 223.5 | 248.9 | 0.898 | 218.8 | 211.5 |
| slow | S->X | rise | 261.5 | 284.4 | 0.919 | 235.5 | 185.0 |
| slow | S->X | fall | 288.6 | 330.7 | 0.873 | 274.3 | 221.9 |
| fast | A0->X | rise | 98.7 | 94.3 | 1.046 | 84.3 | 81.6 |
| fast | A0->X | fall | 99.0 | 109.5 | 0.904 | 97.4 | 95.3 |
| fast | S->X | rise | 119.2 | 127.5 | 0.935 | 107.7 | 85.2 |
| fast | S->X | fall | 128.8 | 144.5 | 0.891 | 122.1 | 99.0 |
| hot | A0->X | rise | 212.0 | 204.1 | 1.039 | 179.6 | (no kit Liberty) |
| hot | A0->X | fall | 221.6 | 246.7 | 0.898 | 217.0 | (no kit Liberty) |
| hot | S->X | rise | 262.1 | 284.3 | 0.922 | 235.7 | (no kit Liberty) |
| hot | S->X | fall | 286.2 | 328.2 | 0.872 | 272.6 | (no kit Liberty) |
