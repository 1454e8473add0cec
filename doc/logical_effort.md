# Logical effort of the kit cells

Each input of each cell drives copies of the same cell through the same pin, and its delay and output slew are fitted in units of tau as

    d(h, x) = tau (a + b h + c u(h) + Q(h, x)),   x = s / s_ref,  h = k / m

where m drivers in parallel drive k copies. a, b and c are fitted at s_ref on h = 1/4, 1/2, 1, 2, 4, 8 and 16, and Q, which vanishes at s_ref, on the other fanout slews. The bend u(h) is sqrt h for delay and h ln h for slew (see "Bend study" in the user guide). g and p are the model's straight line: the weighted least-squares line through the delay model at s_ref over the thirteen fit and validation efforts, divided by tau. tau is the mean slope of the inv_2 rise and fall lines in ps, and p_inv the mean of their intercepts over tau. Every side state of every input has its own model per output edge. On a pin of several states a model is named by the output edge and the state's `when` condition (`rise/!A1&!A2&B2`), and each state of a non_unate input (xnor2_1 A and B, mux2i_1 S) holds one sense. The first table gives g and p of one state per input, and per sense on a non_unate input: the state of largest rise plus fall delay in the capacitor sweep at s_ref and h = 4, named in its column. No two states tied on that sum in this run, and the state is the same at the three corners. The validation table gives every state. The lecture's values come from Table 1 and Table 2 of "Lecture 12: Logical Effort" and are given for comparison only.

The tables were printed by `scripts/le_table.py` from the model and validation files of `opcorner run -j 6` on commit 1a51928, which took every run of the states swept before from the cache of the clean-clone CI run of commit 18f7502 and its buf_2 run, and simulated the new a22oi_1 states. A value marked * belongs to a model that misses and is left out of the model file (see below).

| corner | s_ref (ps) | tau (ps) | p_inv |
|---|---|---|---|
| tt_025C_1v80 | 83.96 | 12.79 | 2.60 |
| tt_025C_1v40 | 126.85 | 19.70 | 3.85 |
| tt_125C_1v80 | 91.42 | 13.16 | 2.23 |

Against the straight line through k = 1, 2, 4 and 8 of commit 3250db3, tau grew by 0.6 to 1.0% and p_inv fell by 8 to 11%. The line now spans h = 1/4 to 16, and the delay bends down below h = 1, so the line's intercept drops.

| cell | pin | edge | state: 025C_1v80 / 025C_1v40 / 125C_1v80 | g: 025C_1v80 / 025C_1v40 / 125C_1v80 | Table 1 | p: 025C_1v80 / 025C_1v40 / 125C_1v80 | Table 2 | c: 025C_1v80 / 025C_1v40 / 125C_1v80 |
|---|---|---|---|---|---|---|---|---|
| a22oi_1 | A1 | fall | A2&B1&!B2 | 0.82 / 0.79 / 0.99 | none | 3.78 / 4.54 / 4.23 | none | 0.92 / 0.93 / 0.92 |
| a22oi_1 | A1 | rise | A2&B1&!B2 | 2.39* / 2.83 / 2.10* | none | 7.96* / 10.61 / 6.79* | none | 0.22* / 0.39 / 0.35* |
| a22oi_1 | A2 | fall | A1&B1&!B2 | 0.77 / 0.75 / 0.94 | none | 3.78 / 4.67 / 4.10 | none | 0.58 / 0.61 / 0.57 |
| a22oi_1 | A2 | rise | A1&B1&!B2 | 2.43 / 2.80 / 2.15 | none | 9.45 / 12.25 / 8.11 | none | 0.11 / -0.07 / 0.19 |
| a22oi_1 | B1 | fall | A1&!A2&B2 | 0.87 / 0.83 / 1.03 | none | 2.67 / 3.60 / 2.84 | none | 1.26 / 1.25 / 1.29 |
| a22oi_1 | B1 | rise | A1&!A2&B2 | 2.43 / 2.84* / 2.16 | none | 6.82 / 8.95* / 5.75 | none | 0.37 / 0.48* / 0.44 |
| a22oi_1 | B2 | fall | A1&!A2&B1 | 0.79 / 0.77 / 0.95 | none | 2.90 / 3.96 / 2.96 | none | 0.78 / 0.75 / 0.81 |
| a22oi_1 | B2 | rise | A1&!A2&B1 | 2.45 / 2.80 / 2.19 | none | 8.41 / 10.67 / 7.15 | none | 0.13 / -0.05 / 0.18 |
| buf_2 | A | fall | - | 0.24 / 0.22 / 0.27 | none | 9.80 / 12.40 / 8.87 | none | 0.71 / 0.64 / 0.69 |
| buf_2 | A | rise | - | 0.40 / 0.43 / 0.37 | none | 6.29 / 7.52 / 6.27 | none | 0.34 / 0.31 / 0.45 |
| inv_2 | A | fall | - | 0.63 / 0.58 / 0.73 | 1 | 1.73 / 2.62 / 1.73 | p_inv | 1.50 / 1.38 / 1.58 |
| inv_2 | A | rise | - | 1.37 / 1.42* / 1.27 | 1 | 3.47 / 5.08* / 2.73 | p_inv | 1.74 / 1.95* / 1.74 |
| mux2i_1 | A0 | fall | A1&!S | 0.87 / 0.83 / 1.02 | 2 | 2.67 / 3.61 / 2.84 | 4 p_inv | 1.26 / 1.25 / 1.30 |
| mux2i_1 | A0 | rise | A1&!S | 2.42* / 2.84 / 2.14* | 2 | 6.92* / 9.05 / 5.85* | 4 p_inv | 0.45* / 0.53 / 0.53* |
| mux2i_1 | A1 | fall | A0&S | 0.87 / 0.83 / 1.02 | 2 | 2.67 / 3.61 / 2.84 | 4 p_inv | 1.26 / 1.25 / 1.30 |
| mux2i_1 | A1 | rise | A0&S | 2.42* / 2.85 / 2.14* | 2 | 6.92* / 9.05 / 5.85* | 4 p_inv | 0.45* / 0.53 / 0.53* |
| mux2i_1 | S | fall | !A0&A1 | 1.47 / 1.42 / 1.82 | 2 | 3.72 / 4.66 / 3.94 | 4 p_inv | 0.76 / 0.80 / 0.70 |
| mux2i_1 | S | rise | !A0&A1 | 5.08 / 5.68 / 4.44 | 2 | 7.41 / 10.01 / 6.32 | 4 p_inv | -0.74 / -0.51 / -0.17 |
| mux2i_1 | S | fall | A0&!A1 | 1.40 / 1.35 / 1.74 | 2 | 7.79 / 9.86 / 7.22 | 4 p_inv | 0.28 / 0.26 / 0.17 |
| mux2i_1 | S | rise | A0&!A1 | 4.94 / 5.57 / 4.28 | 2 | 7.44 / 9.67 / 7.10 | 4 p_inv | -0.90 / -0.52 / -0.44 |
| nand3_1 | A | fall | - | 1.15 / 1.13 / 1.40 | 4/3 (5/3 for 3 inputs) | 2.91 / 3.95 / 3.09 | 3 p_inv | 1.22 / 1.20 / 1.18 |
| nand3_1 | A | rise | - | 1.31 / 1.38 / 1.20 | 4/3 (5/3 for 3 inputs) | 4.05 / 5.76 / 3.29 | 3 p_inv | 1.55 / 1.58 / 1.54 |
| nand3_1 | B | fall | - | 1.09 / 1.08 / 1.34 | 4/3 (5/3 for 3 inputs) | 3.43 / 4.60 / 3.57 | 3 p_inv | 0.79 / 0.77 / 0.79 |
| nand3_1 | B | rise | - | 1.27 / 1.31 / 1.17 | 4/3 (5/3 for 3 inputs) | 5.14 / 6.85 / 4.27 | 3 p_inv | 0.94 / 1.03 / 1.05 |
| nand3_1 | C | fall | - | 1.05 / 1.05 / 1.30 | 4/3 (5/3 for 3 inputs) | 3.53 / 4.72 / 3.70 | 3 p_inv | 0.50 / 0.50 / 0.53 |
| nand3_1 | C | rise | - | 1.26 / 1.29 / 1.17 | 4/3 (5/3 for 3 inputs) | 5.89 / 7.58 / 4.94 | 3 p_inv | 0.83 / 0.82 / 0.99 |
| nor2_2 | A | fall | - | 0.57 / 0.52 / 0.66 | 5/3 | 2.64 / 3.43 / 2.78 | 2 p_inv | 0.95 / 0.93 / 0.98 |
| nor2_2 | A | rise | - | 2.45* / 2.85 / 2.19 | 5/3 | 5.51* / 7.78 / 4.50 | 2 p_inv | 0.49* / 0.65 / 0.65 |
| nor2_2 | B | fall | - | 0.61 / 0.56 / 0.70 | 5/3 | 1.96 / 2.85 / 1.98 | 2 p_inv | 1.34 / 1.25 / 1.42 |
| nor2_2 | B | rise | - | 2.54 / 2.89* / 2.29* | 5/3 | 4.60 / 6.51* / 3.73* | 2 p_inv | 1.03 / 1.07* / 1.01* |
| xnor2_1 | A | fall | !B | 1.49 / 1.44 / 1.84 | 4 | 3.74 / 4.71 / 3.97 | 8 p_inv | 0.84 / 0.87 / 0.81 |
| xnor2_1 | A | rise | !B | 4.75 / 5.56 / 4.19 | 4 | 7.49 / 9.97 / 6.33 | 8 p_inv | 0.42 / 0.20 / 0.64 |
| xnor2_1 | A | fall | B | 1.42 / 1.37 / 1.75 | 4 | 8.13 / 10.34 / 7.25 | 8 p_inv | 0.55 / 0.54 / 0.42 |
| xnor2_1 | A | rise | B | 2.37 / 2.46 / 2.14 | 4 | 5.54 / 7.10 / 5.63 | 8 p_inv | 0.05 / 0.10 / 0.21 |
| xnor2_1 | B | fall | !A | 1.30 / 1.26 / 1.60 | 4 | 2.96 / 4.08 / 3.00 | 8 p_inv | 1.10 / 1.05 / 1.15 |
| xnor2_1 | B | rise | !A | 4.60 / 5.47 / 4.04 | 4 | 6.87 / 8.88 / 5.81 | 8 p_inv | 0.74 / 0.41 / 0.92 |
| xnor2_1 | B | fall | A | 1.38 / 1.34 / 1.72 | 4 | 7.32 / 9.44 / 6.60 | 8 p_inv | 0.22 / 0.23 / -0.02 |
| xnor2_1 | B | rise | A | 1.84 / 1.99 / 1.65 | 4 | 5.42 / 6.91 / 5.59 | 8 p_inv | 0.12 / 0.22 / 0.28 |

c is the delay model's bend coefficient in units of tau. It is positive for almost every model, so the delay grows more slowly than the straight line at large h. The rise models of mux2i_1 S bend the other way.

## Where the measured values depart from the lecture's

The lecture sizes every gate for equal rise and fall drive with a PMOS twice as wide as the NMOS. The kit's cells are not so sized, which is why rise and fall differ so much.

- inv_2 has 1.0 um hvt PMOS fingers against 0.65 um NMOS fingers, a ratio of about 1.5. Its rise is slower than the lecture's inverter and its fall faster, and since tau is the mean of the two, the rise g lies above 1 and the fall g below it.
- nor2_2 puts two such PMOS in series with no extra width, so its rise g (2.2 to 2.9) is far above the lecture's 5/3 while its fall g (0.52 to 0.70) is far below.
- nand3_1 is close to the lecture's 4/3 for both edges, between the Table 1 value and the 5/3 that a three-input NAND has when sized as the lecture sizes it.
- mux2i_1 and xnor2_1 follow the same pattern against Table 1's 2 and 4: the rise g lies above and the fall g below. S of mux2i_1, which selects between both halves, has about twice the g of A0 and A1.
- The two senses of xnor2_1 differ most on the rising output. With the other input high, a rising output needs the internal inverter and g is 4.6 to 5.6, while the one-stage sense gives 1.7 to 2.5.
- The ratio of rise to fall g of inv_2 grows at 1.40 V (2.4 against 2.2 at 1.80 V) and shrinks at 125 C (1.7). The likely cause is that the hvt PMOS loses more drive than the NMOS at low supply and less at high temperature. This was not measured apart.

p departs more than g, because the kit's cells carry more diffusion on their outputs than the lecture's unit gates.

buf_2 has no entry in the lecture's tables, and the fit prints none for it. It is two inverters in series: a small one (0.42 um NMOS, 0.64 um PMOS) that the input drives and one of inv_2's size that drives the load. h counts the load against the small input, while the large stage drives it, so its g of 0.22 to 0.43 lies far below an inverter's, and its p of 6.3 to 12.4 holds the whole first stage. It is not one gate of the lecture's kind, and in the lecture's method it is two stages.

## Validation

Each model is compared with the fanout runs at h = 3/8, 3/4, 3/2, 3, 6 and 12 at every fanout slew, and inv_2 A and nand3_1 A at h = 1 at their ring slews. The table gives the worst unseen error of each model as a percentage, with * where it is over 5% or 2 ps.

| cell | pin | model | worst unseen delay: 025C_1v80 / 025C_1v40 / 125C_1v80 | worst unseen slew: 025C_1v80 / 025C_1v40 / 125C_1v80 |
|---|---|---|---|---|
| inv_2 | A | fall | -0.49% / +0.67% / +0.72% | -1.81% / +1.46% / +1.88% |
| inv_2 | A | rise | +0.98% / +0.90% / +1.11% | -4.38% / -5.45%* / -4.54% |
| nand3_1 | A | fall | +0.61% / -0.45% / +0.52% | +2.45% / +2.08% / +4.40% |
| nand3_1 | A | rise | +0.71% / +0.59% / +0.66% | +3.99% / +3.23% / +3.12% |
| nand3_1 | B | fall | -0.90% / -0.64% / -0.80% | +1.55% / +1.29% / +1.85% |
| nand3_1 | B | rise | -0.58% / +0.47% / +0.57% | +2.37% / -2.06% / +2.20% |
| nand3_1 | C | fall | -0.76% / -0.56% / -0.46% | +1.05% / +1.68% / +1.54% |
| nand3_1 | C | rise | -0.60% / -0.53% / +0.72% | +2.31% / +1.79% / +2.23% |
| nor2_2 | A | fall | -0.70% / +0.86% / +0.72% | +1.19% / +1.72% / +1.36% |
| nor2_2 | A | rise | +0.96% / -0.49% / +1.17% | -5.41%* / +2.24% / -4.59% |
| nor2_2 | B | fall | +0.66% / +0.62% / +0.87% | -1.39% / +1.16% / -1.33% |
| nor2_2 | B | rise | +1.33% / +0.85% / +1.60% | -4.78% / -5.93%* / -5.41%* |
| a22oi_1 | A1 | fall/A2&!B1&!B2 | -0.56% / +0.77% / +0.65% | +1.09% / +2.43% / +1.33% |
| a22oi_1 | A1 | fall/A2&!B1&B2 | +0.65% / +0.71% / +0.49% | +1.14% / +1.51% / +1.40% |
| a22oi_1 | A1 | fall/A2&B1&!B2 | +0.63% / +0.71% / +0.48% | +0.65% / +1.48% / +0.86% |
| a22oi_1 | A1 | rise/A2&!B1&!B2 | +0.59% / -0.52% / +0.50% | -6.46%* / +5.21%* / +4.22% |
| a22oi_1 | A1 | rise/A2&!B1&B2 | +0.68% / -0.46% / +0.79% | +4.50% / -6.05%* / -6.41%* |
| a22oi_1 | A1 | rise/A2&B1&!B2 | -0.52% / -0.53% / +0.61% | -5.13%* / -4.39% / -5.81%* |
| a22oi_1 | A2 | fall/A1&!B1&!B2 | -0.84% / -0.42% / -0.68% | +0.58% / +2.01% / +0.79% |
| a22oi_1 | A2 | fall/A1&!B1&B2 | -0.68% / -0.50% / -0.73% | -0.82% / +1.66% / -0.75% |
| a22oi_1 | A2 | fall/A1&B1&!B2 | -0.71% / -0.49% / -0.76% | -0.48% / +1.57% / +0.40% |
| a22oi_1 | A2 | rise/A1&!B1&!B2 | -0.51% / -0.58% / -0.43% | -1.93% / +2.02% / +1.70% |
| a22oi_1 | A2 | rise/A1&!B1&B2 | -0.47% / -0.51% / +0.45% | +2.12% / -1.98% / +1.87% |
| a22oi_1 | A2 | rise/A1&B1&!B2 | -0.43% / -0.59% / +0.39% | +1.77% / -1.88% / -1.61% |
| a22oi_1 | B1 | fall/!A1&!A2&B2 | +0.57% / +0.73% / -0.59% | +1.47% / +1.42% / +1.80% |
| a22oi_1 | B1 | fall/!A1&A2&B2 | +0.55% / +0.69% / -0.59% | -1.45% / +1.37% / +1.60% |
| a22oi_1 | B1 | fall/A1&!A2&B2 | +0.58% / +0.68% / -0.62% | -1.08% / +0.84% / +1.01% |
| a22oi_1 | B1 | rise/!A1&!A2&B2 | +1.14% / +0.85% / +0.82% | -6.66%* / -6.77%* / -7.10%* |
| a22oi_1 | B1 | rise/!A1&A2&B2 | +1.15% / -0.85% / +1.39% | +3.91% / -4.95% / +4.86% |
| a22oi_1 | B1 | rise/A1&!A2&B2 | +0.73% / -0.93% / +0.98% | +3.66% / -5.15%* / +4.20% |
| a22oi_1 | B2 | fall/!A1&!A2&B1 | -0.86% / -0.70% / -0.76% | -1.26% / +0.94% / -1.48% |
| a22oi_1 | B2 | fall/!A1&A2&B1 | -0.84% / -0.67% / -0.78% | -1.19% / +0.87% / -1.31% |
| a22oi_1 | B2 | fall/A1&!A2&B1 | -0.84% / -0.68% / -0.76% | -1.01% / +0.76% / -0.97% |
| a22oi_1 | B2 | rise/!A1&!A2&B1 | -0.58% / +0.70% / +0.56% | +2.99% / -2.88% / +3.17% |
| a22oi_1 | B2 | rise/!A1&A2&B1 | -0.70% / -0.86% / +0.93% | +1.88% / -3.12% / +1.81% |
| a22oi_1 | B2 | rise/A1&!A2&B1 | -0.73% / -0.98% / +0.78% | -1.61% / -2.69% / -1.43% |
| mux2i_1 | A0 | fall/!A1&!S | +0.72% / +0.70% / +0.61% | +1.22% / +1.32% / +1.28% |
| mux2i_1 | A0 | fall/A1&!S | +0.57% / +0.68% / -0.62% | -1.11% / +0.91% / +0.89% |
| mux2i_1 | A0 | rise/!A1&!S | +1.12% / -0.83% / +1.22% | -4.89% / -5.97%* / -6.30%* |
| mux2i_1 | A0 | rise/A1&!S | +0.75% / -0.91% / +0.93% | -6.08%* / -4.32% / -5.86%* |
| mux2i_1 | A1 | fall/!A0&S | +0.72% / +0.70% / +0.60% | +1.23% / +1.32% / +1.29% |
| mux2i_1 | A1 | fall/A0&S | +0.57% / +0.68% / -0.62% | -1.09% / +0.83% / +0.90% |
| mux2i_1 | A1 | rise/!A0&S | +1.12% / -0.84% / +1.22% | -4.88% / -5.97%* / -6.30%* |
| mux2i_1 | A1 | rise/A0&S | +0.75% / -0.91% / +0.93% | -6.08%* / -4.33% / -5.87%* |
| mux2i_1 | S | fall/!A0&A1 | -0.73% / -0.34% / -0.71% | -1.85% / +1.89% / -2.56% |
| mux2i_1 | S | fall/A0&!A1 | +0.30% / -0.19% / +0.29% | -1.82% / +0.88% / -3.11% |
| mux2i_1 | S | rise/!A0&A1 | +1.22% / -0.85% / +1.04% | -1.21% / -1.26% / +0.97% |
| mux2i_1 | S | rise/A0&!A1 | +0.69% / +0.49% / +0.41% | -0.66% / +0.51% / +0.64% |
| xnor2_1 | A | fall/!B | -0.89% / -0.42% / -0.81% | +0.91% / +1.57% / +0.94% |
| xnor2_1 | A | fall/B | +0.48% / +0.34% / +0.59% | -1.48% / -0.74% / -2.36% |
| xnor2_1 | A | rise/!B | -0.57% / -0.75% / +0.62% | -0.93% / -1.25% / -0.84% |
| xnor2_1 | A | rise/B | -0.80% / +0.46% / -0.84% | -1.69% / -2.30% / -1.71% |
| xnor2_1 | B | fall/!A | -1.25% / -0.72% / -1.10% | -1.50% / +1.51% / -1.50% |
| xnor2_1 | B | fall/A | +0.48% / +0.30% / +0.64% | -3.75% / +1.96% / -3.67% |
| xnor2_1 | B | rise/!A | -0.96% / -1.16% / +0.94% | -1.76% / -1.79% / -1.44% |
| xnor2_1 | B | rise/A | -0.72% / +0.36% / -0.66% | -4.14% / -4.32% / -3.79% |
| buf_2 | A | fall | -0.27% / +0.48% / +0.46% | -1.75% / -1.17% / -1.57% |
| buf_2 | A | rise | +0.31% / +0.34% / +0.37% | +1.18% / +1.27% / +1.52% |

| figure | tt_025C_1v80 | tt_025C_1v40 | tt_125C_1v80 |
|---|---|---|---|
| worst unseen delay | +1.33% (+3.34 ps), nor2_2 B rise at s_ref, h = 6 | -1.16% (-4.98 ps), xnor2_1 B rise/!A at 2 s_ref, h = 3/2 | +1.60% (+3.64 ps), nor2_2 B rise at s_ref, h = 6 |
| worst at the ring slew, h = 1 | -1.38% (-0.49 ps), nand3_1 A fall slew at 34.3 ps | -0.80% (-0.44 ps), nand3_1 A rise slew at 53.4 ps | -2.13% (-0.97 ps), nand3_1 A fall slew at 39.5 ps |
| largest g difference from the line through the runs | +0.013, mux2i_1 S rise/!A0&A1 | +0.009, same | +0.010, same |
| largest p difference from the line through the runs | -0.023, mux2i_1 S rise/!A0&A1 | -0.018, same | -0.016, same |
| second look, tau (5 g + p) against the h = 5 run | -6.87% (-4.62 ps), inv_2 A fall | -6.87% (-8.02 ps), inv_2 A fall | -6.47% (-4.89 ps), inv_2 A fall |

The bound is 5% or 2 ps for the unseen and ring runs and 0.05 for g and p. The second look is reported and never a miss, because g and p are a straight line through a bent curve. At h = 5 the line lies below the inv_2 fall delay by 6.9%, while the whole model meets the unseen runs there within 0.7%.

Every delay model meets its unseen runs. 22 of the 174 models miss on their output-rise slew and stand in the pending list with their errors. At tt_025C_1v80 they are nor2_2 A, a22oi_1 A1 (A2 high with B1 high or both B low), a22oi_1 B1 with A1 and A2 low, and mux2i_1 A0 and A1 with the other data input high. At tt_025C_1v40 they are inv_2 A, nor2_2 B, a22oi_1 A1 with A2 high and B1 low, a22oi_1 B1 with A2 low, and mux2i_1 A0 and A1 with the other data input low. At tt_125C_1v80 they are nor2_2 B, a22oi_1 A1 with A2 high and one B high, a22oi_1 B1 with A1 and A2 low, and both states of mux2i_1 A0 and A1. 21 of them miss at h = 6 or 12 by -5.1 to -7.1%, and a22oi_1 A1 with A2 high and both B low at tt_025C_1v40 misses by +5.21% at 4 s_ref and h = 12, over the run where the others lie under it. Its cause was not studied. The models of one state per edge that existed before kept their figures, and the models of the other states add 11 misses, seven of a22oi_1 and four of mux2i_1. Between h = 8 and 12 the rising output slew changes its slope (mux2i_1 A1 at tt_025C_1v80 rises by 66 ps per unit h from 8 to 32/3 and by 50 ps per unit h from 32/3 to 12), which no bend shape follows. The copies switch while the output rises, and their falling outputs pull it back through their gate-drain capacitance, which leaves a shelf in the rising edge just below the 80% threshold. In a trial deck of inv_2 at tt_025C_1v80 (kit netlists, a straight input edge of 101 ps from rail to rail) the edge took 61 ps from 60% to 70% of the swing and 41 ps from 70% to 80% at h = 32/3, and the shelf moved along the edge as h grew, so the 20-80% time does not follow a smooth curve there. The settle time is not the cause: with 60 s_ref instead of 30, no figure of the mux2i_1 A1 fanout and fanout_study jobs at tt_025C_1v80 moved by more than 0.12 of the step check's bound. A trial with two bend terms on the runs at s_ref did no better (sqrt h with ln h 1.30 of the bound at the study efforts, sqrt h with h ln h 1.42, against 1.36 for h ln h alone). The a22oi_1 B1 rise model of tt_025C_1v80, which missed at k = 3 before (+6.13%), now meets the bound: its worst unseen slew is +3.66% (+11.31 ps) at 2 s_ref and h = 6, 0.73 of the bound, and its worst unseen delay +0.73%. nor2_2 B rise at tt_025C_1v40 still misses, now by -5.93% at s_ref/2 and h = 6.
