# Logical effort of the kit cells

tau and p_inv come from inv_2 in the fanout sweep. tau is the mean of its rise and fall delay slopes per unit h at s_ref, and p_inv the mean of its intercepts over tau. g and p of every pin and output edge are the slope and intercept of its own line at s_ref over tau, fitted on k = 1, 2, 4 and 8 copies. The lecture's values come from Table 1 and Table 2 of "Lecture 12: Logical Effort" and are given for comparison only.

The tables were printed by `scripts/le_table.py` from the model files of `taskset -c 0,1 bash .ci/run` on a fresh clone of commit bb17298, run from an empty cache. CI prints the same figures in `opcorner fit` and `opcorner validate` on every run. A value marked * belongs to a pin and edge whose model misses and is left out (see below).

| corner | s_ref (ps) | tau (ps) | p_inv |
|---|---|---|---|
| tt_025C_1v80 | 71.91 | 10.62 | 3.09 |
| tt_025C_1v40 | 110.20 | 16.41 | 3.97 |
| tt_125C_1v80 | 77.52 | 10.79 | 2.89 |

| cell | pin | edge | g: 025C_1v80 / 025C_1v40 / 125C_1v80 | Table 1 | p: 025C_1v80 / 025C_1v40 / 125C_1v80 | Table 2 |
|---|---|---|---|---|---|---|
| a22oi_1 | A1 | rise | 2.83 / 3.39 / 2.48 | none | 8.43 / 10.56 / 7.50 | none |
| a22oi_1 | A1 | fall | 0.86 / 0.83 / 1.06 | none | 4.80 / 5.15 / 5.44 | none |
| a22oi_1 | A2 | rise | 2.90 / 3.34 / 2.57 | none | 10.11 / 12.48 / 8.95 | none |
| a22oi_1 | A2 | fall | 0.86 / 0.83 / 1.07 | none | 4.86 / 5.37 / 5.47 | none |
| a22oi_1 | B1 | rise | 2.85* / 3.39 / 2.50 | none | 6.66* / 8.48 / 5.88 | none |
| a22oi_1 | B1 | fall | 0.88 / 0.82 / 1.06 | none | 3.23 / 4.00 / 3.49 | none |
| a22oi_1 | B2 | rise | 2.92 / 3.34 / 2.59 | none | 8.37 / 10.44 / 7.32 | none |
| a22oi_1 | B2 | fall | 0.87 / 0.82 / 1.07 | none | 3.39 / 4.28 / 3.55 | none |
| inv_2 | A | rise | 1.37* / 1.48* / 1.26* | 1 | 3.90* / 4.77* / 3.43* | p_inv |
| inv_2 | A | fall | 0.63* / 0.52 / 0.74* | 1 | 2.29* / 3.16 / 2.34* | p_inv |
| mux2i_1 | A0 | rise | 2.84 / 3.39 / 2.49 | 2 | 6.82 / 8.61 / 6.03 | 4 p_inv |
| mux2i_1 | A0 | fall | 0.86 / 0.82 / 1.04 | 2 | 4.11 / 4.63 / 4.56 | 4 p_inv |
| mux2i_1 | A1 | rise | 2.84 / 3.39 / 2.49 | 2 | 6.82 / 8.62 / 6.03 | 4 p_inv |
| mux2i_1 | A1 | fall | 0.86 / 0.82 / 1.04 | 2 | 4.11 / 4.63 / 4.56 | 4 p_inv |
| mux2i_1 | S | rise | 5.91 / 6.64 / 5.20 | 2 | 8.59 / 10.95 / 8.33 | 4 p_inv |
| mux2i_1 | S | fall | 1.68 / 1.61 / 2.10 | 2 | 8.32 / 9.59 / 8.17 | 4 p_inv |
| nand3_1 | A | rise | 1.35 / 1.49 / 1.22 | 4/3 (5/3 for 3 inputs) | 4.33 / 5.23 / 3.90 | 3 p_inv |
| nand3_1 | A | fall | 1.21 / 1.20 / 1.51 | 4/3 (5/3 for 3 inputs) | 3.42 / 4.21 / 3.65 | 3 p_inv |
| nand3_1 | B | rise | 1.39 / 1.46 / 1.24 | 4/3 (5/3 for 3 inputs) | 5.07 / 6.08 / 4.63 | 3 p_inv |
| nand3_1 | B | fall | 1.21 / 1.20 / 1.52 | 4/3 (5/3 for 3 inputs) | 3.96 / 4.90 / 4.22 | 3 p_inv |
| nand3_1 | C | rise | 1.42 / 1.47 / 1.28 | 4/3 (5/3 for 3 inputs) | 5.68 / 6.71 / 5.12 | 3 p_inv |
| nand3_1 | C | fall | 1.21 / 1.20 / 1.52 | 4/3 (5/3 for 3 inputs) | 4.07 / 5.10 / 4.38 | 3 p_inv |
| nor2_2 | A | rise | 2.84 / 3.36 / 2.51 | 5/3 | 5.81 / 7.49 / 5.13 | 2 p_inv |
| nor2_2 | A | fall | 0.57 / 0.48 / 0.67 | 5/3 | 3.12 / 3.79 / 3.34 | 2 p_inv |
| nor2_2 | B | rise | 2.87 / 3.36 / 2.54 | 5/3 | 4.54 / 5.95 / 4.05 | 2 p_inv |
| nor2_2 | B | fall | 0.61 / 0.51 / 0.71 | 5/3 | 2.50 / 3.35 / 2.58 | 2 p_inv |
| xnor2_1 | A | rise | 5.66 / 6.62 / 5.01 | 4 | 7.86 / 9.91 / 6.93 | 8 p_inv |
| xnor2_1 | A | fall | 1.69 / 1.63 / 2.11 | 4 | 8.47 / 9.99 / 7.95 | 8 p_inv |
| xnor2_1 | B | rise | 5.47 / 6.51 / 4.79 | 4 | 6.69 / 8.41 / 5.87 | 8 p_inv |
| xnor2_1 | B | fall | 1.64 / 1.58 / 2.06 | 4 | 7.68 / 9.03 / 7.31 | 8 p_inv |

## Where the measured values depart from the lecture's

The lecture sizes every gate for equal rise and fall drive with a PMOS twice as wide as the NMOS. The kit's cells are not so sized, which is why rise and fall differ so much.

- inv_2 has 1.0 um hvt PMOS fingers against 0.65 um NMOS fingers, a ratio of about 1.5. Its rise is slower than the lecture's inverter and its fall faster, and since tau is the mean of the two, the rise g lies above 1 and the fall g below it.
- nor2_2 puts two such PMOS in series with no extra width, so its rise g (2.5 to 3.4) is far above the lecture's 5/3 while its fall g (0.5 to 0.7) is far below.
- nand3_1 is close to the lecture's 4/3 for both edges, between the Table 1 value and the 5/3 that a three-input NAND has when sized as the lecture sizes it.
- mux2i_1 and xnor2_1 follow the same pattern against Table 1's 2 and 4: the rise g lies above (2.5 to 3.4 for mux2i_1 A0 and A1, 4.8 to 6.6 for xnor2_1) and the fall g below. S of mux2i_1, which selects between both halves, has about twice the g of A0 and A1.
- The ratio of rise to fall g grows at 1.40 V (2.8 for inv_2 against 2.2 at 1.80 V) and shrinks at 125 C (1.7). The likely cause is that the hvt PMOS loses more drive than the NMOS at low supply and less at high temperature. This was not measured apart.

p departs more than g, because the kit's cells carry more diffusion on their outputs than the lecture's unit gates, and p_inv itself is about 3, not 1.

## Validation

| figure | tt_025C_1v80 | tt_025C_1v40 | tt_125C_1v80 |
|---|---|---|---|
| worst at k = 3 | +6.51% (+4.32 ps), inv_2 A rise slew at s_ref | +5.36% (+5.87 ps), inv_2 A rise slew at 2 s_ref | +6.57% (+4.40 ps), inv_2 A rise slew at s_ref |
| worst at k = 6 | -4.27% (-12.90 ps), nor2_2 A rise slew at s_ref | -4.75% (-26.26 ps), nor2_2 B rise slew at s_ref | -4.52% (-13.64 ps), nor2_2 B rise slew at s_ref |
| worst at the ring slew, k = 1 | -5.47% (-1.57 ps), nand3_1 A rise slew at 30.4 ps | -2.40% (-1.14 ps), nand3_1 A fall slew at 48.4 ps | -4.19% (-1.04 ps), inv_2 A rise slew at 18.5 ps |
| tau (5 g + p) against the k = 5 run | -2.46% (-1.45 ps), inv_2 A fall | -1.50% (-1.45 ps), inv_2 A fall | -1.95% (-1.29 ps), inv_2 A fall |
| largest g difference from the all-six line | +0.008, mux2i_1 S rise | +0.007, mux2i_1 S rise | +0.005, nor2_2 B rise |
| largest p difference from the all-six line | -0.042, inv_2 A fall | -0.031, inv_2 A fall | -0.041, inv_2 A fall |

The bound is 5% or 2 ps at the worst point for the unseen and ring runs, and 0.05 for g and p. The ring errors at tt_025C_1v80 stay within it, because 1.57 ps is below 2 ps.

Six pins and edges miss and stand in the pending list with these errors. Five of them are inv_2, whose delay and output slew are not straight in k. The fall delay at s_ref bends down, so the k = 3 run lies above the line through k = 1, 2, 4 and 8, and the rise slew bends up, so the line passes over the k = 3 run. Four of the five lie at s_ref, where Q vanishes and cannot help. The likely cause of the bent delay is that at light load the output moves while the input is still ramping, so the gate drives with less than its full current and the slope is steepest at small k. This was not measured apart. The sixth miss is the a22oi_1 B1 rise slew at 2 s_ref and k = 3 at tt_025C_1v80 (+5.85%, +9.33 ps).
