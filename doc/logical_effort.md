# Logical effort of the kit cells

tau and p_inv come from inv_2 in the fanout sweep. tau is the mean of its rise and fall delay slopes per unit h at s_ref, and p_inv the mean of its intercepts over tau. g and p of every pin and output edge are the slope and intercept of its own line at s_ref over tau, fitted on k = 1, 2, 4 and 8 copies. The lecture's values come from Table 1 and Table 2 of "Lecture 12: Logical Effort" and are given for comparison only.

The tables were printed by `scripts/le_table.py` from the model files of `opcorner run -j 8` on the tree of commit 3250db3, run from an empty cache with a maximum step of 12 ps. Against the run of commit d57a5c2 at 6 ps, no g or p moved by more than 0.01. Every input edge of those runs has the shape of a gate's output (see "Input edges" in the user guide), so s_ref and tau are larger than with the straight ramps before it (71.91 ps and 10.62 ps at tt_025C_1v80). CI prints the same figures in `opcorner fit` and `opcorner validate` on every run. A value marked * belongs to a pin and edge whose model misses and is left out (see below).

| corner | s_ref (ps) | tau (ps) | p_inv |
|---|---|---|---|
| tt_025C_1v80 | 83.96 | 12.67 | 2.90 |
| tt_025C_1v40 | 126.85 | 19.54 | 4.19 |
| tt_125C_1v80 | 91.42 | 13.09 | 2.51 |

| cell | pin | edge | g: 025C_1v80 / 025C_1v40 / 125C_1v80 | Table 1 | p: 025C_1v80 / 025C_1v40 / 125C_1v80 | Table 2 |
|---|---|---|---|---|---|---|
| a22oi_1 | A1 | rise | 2.39 / 2.85 / 2.08 | none | 8.13 / 10.78 / 6.94 | none |
| a22oi_1 | A1 | fall | 0.82 / 0.79 / 0.97 | none | 4.63 / 5.26 / 5.21 | none |
| a22oi_1 | A2 | rise | 2.44 / 2.81 / 2.14 | none | 9.60 / 12.39 / 8.23 | none |
| a22oi_1 | A2 | fall | 0.77 / 0.75 / 0.93 | none | 4.50 / 5.29 / 4.95 | none |
| a22oi_1 | B1 | rise | 2.42* / 2.85 / 2.13 | none | 7.02* / 9.16 / 5.94 | none |
| a22oi_1 | B1 | fall | 0.88 / 0.85 / 1.04 | none | 2.87 / 3.81 / 3.06 | none |
| a22oi_1 | B2 | rise | 2.45 / 2.80 / 2.17 | none | 8.58 / 10.82 / 7.30 | none |
| a22oi_1 | B2 | fall | 0.80 / 0.78 / 0.95 | none | 3.05 / 4.10 / 3.12 | none |
| inv_2 | A | rise | 1.35 / 1.40 / 1.25 | 1 | 3.87 / 5.52 / 3.08 | p_inv |
| inv_2 | A | fall | 0.65 / 0.60 / 0.75 | 1 | 1.92 / 2.86 / 1.93 | p_inv |
| mux2i_1 | A0 | rise | 2.41 / 2.85 / 2.12 | 2 | 7.14 / 9.26 / 6.06 | 4 p_inv |
| mux2i_1 | A0 | fall | 0.84 / 0.81 / 0.98 | 2 | 3.82 / 4.61 / 4.22 | 4 p_inv |
| mux2i_1 | A1 | rise | 2.41 / 2.85 / 2.12 | 2 | 7.14 / 9.27 / 6.05 | 4 p_inv |
| mux2i_1 | A1 | fall | 0.84 / 0.81 / 0.98 | 2 | 3.82 / 4.61 / 4.22 | 4 p_inv |
| mux2i_1 | S | rise | 5.05 / 5.68 / 4.29 | 2 | 7.54 / 10.10 / 7.12 | 4 p_inv |
| mux2i_1 | S | fall | 1.41 / 1.36 / 1.74 | 2 | 7.93 / 9.99 / 7.32 | 4 p_inv |
| nand3_1 | A | rise | 1.30 / 1.38 / 1.20 | 4/3 (5/3 for 3 inputs) | 4.39 / 6.10 / 3.58 | 3 p_inv |
| nand3_1 | A | fall | 1.16 / 1.14 / 1.40 | 4/3 (5/3 for 3 inputs) | 3.13 / 4.19 / 3.33 | 3 p_inv |
| nand3_1 | B | rise | 1.28 / 1.31 / 1.19 | 4/3 (5/3 for 3 inputs) | 5.35 / 7.09 / 4.45 | 3 p_inv |
| nand3_1 | B | fall | 1.10 / 1.09 / 1.34 | 4/3 (5/3 for 3 inputs) | 3.59 / 4.75 / 3.73 | 3 p_inv |
| nand3_1 | C | rise | 1.27 / 1.29 / 1.18 | 4/3 (5/3 for 3 inputs) | 6.07 / 7.79 / 5.11 | 3 p_inv |
| nand3_1 | C | fall | 1.06 / 1.06 / 1.30 | 4/3 (5/3 for 3 inputs) | 3.64 / 4.83 / 3.81 | 3 p_inv |
| nor2_2 | A | rise | 2.44 / 2.85 / 2.15 | 5/3 | 5.73 / 8.01 / 4.74 | 2 p_inv |
| nor2_2 | A | fall | 0.60 / 0.55 / 0.68 | 5/3 | 2.76 / 3.55 / 2.91 | 2 p_inv |
| nor2_2 | B | rise | 2.50 / 2.86* / 2.23 | 5/3 | 4.95 / 6.85* / 4.06 | 2 p_inv |
| nor2_2 | B | fall | 0.64 / 0.58 / 0.72 | 5/3 | 2.12 / 3.05 / 2.15 | 2 p_inv |
| xnor2_1 | A | rise | 4.75 / 5.56 / 4.16 | 4 | 7.70 / 10.16 / 6.57 | 8 p_inv |
| xnor2_1 | A | fall | 1.42 / 1.38 / 1.74 | 4 | 8.35 / 10.55 / 7.41 | 8 p_inv |
| xnor2_1 | B | rise | 4.59 / 5.47 / 3.99 | 4 | 7.18 / 9.11 / 6.14 | 8 p_inv |
| xnor2_1 | B | fall | 1.38 / 1.34 / 1.70 | 4 | 7.47 / 9.59 / 6.71 | 8 p_inv |

## Where the measured values depart from the lecture's

The lecture sizes every gate for equal rise and fall drive with a PMOS twice as wide as the NMOS. The kit's cells are not so sized, which is why rise and fall differ so much.

- inv_2 has 1.0 um hvt PMOS fingers against 0.65 um NMOS fingers, a ratio of about 1.5. Its rise is slower than the lecture's inverter and its fall faster, and since tau is the mean of the two, the rise g lies above 1 and the fall g below it.
- nor2_2 puts two such PMOS in series with no extra width, so its rise g (2.2 to 2.9) is far above the lecture's 5/3 while its fall g (0.55 to 0.72) is far below.
- nand3_1 is close to the lecture's 4/3 for both edges, between the Table 1 value and the 5/3 that a three-input NAND has when sized as the lecture sizes it.
- mux2i_1 and xnor2_1 follow the same pattern against Table 1's 2 and 4: the rise g lies above (2.1 to 2.9 for mux2i_1 A0 and A1, 4.0 to 5.6 for xnor2_1) and the fall g below. S of mux2i_1, which selects between both halves, has about twice the g of A0 and A1.
- The ratio of rise to fall g grows at 1.40 V (2.4 for inv_2 against 2.1 at 1.80 V) and shrinks at 125 C (1.7). The likely cause is that the hvt PMOS loses more drive than the NMOS at low supply and less at high temperature. This was not measured apart.

p departs more than g, because the kit's cells carry more diffusion on their outputs than the lecture's unit gates, and p_inv itself is about 3, not 1.

## Validation

| figure | tt_025C_1v80 | tt_025C_1v40 | tt_125C_1v80 |
|---|---|---|---|
| worst at k = 3 | +6.13% (+10.04 ps), a22oi_1 B1 rise slew at s_ref | +5.44% (+14.54 ps), nor2_2 B rise slew at s_ref | +4.66% (+7.47 ps), a22oi_1 B1 rise slew at s_ref |
| worst at k = 6 | -4.23% (-12.83 ps), nor2_2 A rise slew at s_ref | -4.99% (-27.58 ps), nor2_2 B rise slew at s_ref | -3.58% (-10.80 ps), nor2_2 B rise slew at s_ref / 2 |
| worst at the ring slew, k = 1 | +0.92% (+0.45 ps), nand3_1 A rise delay at 34.3 ps | +0.74% (+0.54 ps), nand3_1 A fall delay at 53.4 ps | +0.86% (+0.39 ps), nand3_1 A rise delay at 39.6 ps |
| tau (5 g + p) against the k = 5 run | -2.25% (-1.51 ps), inv_2 A fall | -2.28% (-2.66 ps), inv_2 A fall | -2.15% (-1.63 ps), inv_2 A fall |
| largest g difference from the all-six line | +0.012, mux2i_1 S rise | +0.008, mux2i_1 S rise | -0.005, a22oi_1 B1 fall |
| largest p difference from the all-six line | -0.025, inv_2 A rise | -0.033, inv_2 A rise | -0.024, nand3_1 A rise |

The bound is 5% or 2 ps at the worst point for the unseen and ring runs, and 0.05 for g and p.

Two pins and edges miss and stand in the pending list with these errors: the a22oi_1 B1 rise slew at s_ref and k = 3 at tt_025C_1v80 (+6.13%, +10.04 ps) and the nor2_2 B rise slew at s_ref and k = 3 at tt_025C_1v40 (+5.44%, +14.54 ps). Both are output-rise slews through series PMOS, which bend up in k, so the line through k = 1, 2, 4 and 8 passes over the k = 3 run, and at s_ref the slew term Q vanishes and cannot help. With straight ramps six pins and edges missed, five of them inv_2, whose delay and slew at s_ref bent the same way. With the driver waveform inv_2 meets the bound at every corner, and its worst unseen error is -4.26% (-2.19 ps) on the fall delay at s_ref and k = 3 at tt_025C_1v80.
