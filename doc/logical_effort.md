# Logical effort of the kit cells

Each input of each cell drives copies of the same cell through the same pin, and its delay and output slew are fitted in units of tau as

    d(h, x) = tau (a + b h + c u(h) + Q(h, x)),   x = s / s_ref,  h = k / m

where m drivers in parallel drive k copies. a, b and c are fitted at s_ref on h = 1/4, 1/2, 1, 2, 4, 6, 8, 12 and 16, and Q, which vanishes at s_ref, on the other fanout slews. The bend u(h) of delay is sqrt h. The output-slew model takes a monotone cubic in ln h through its runs at s_ref at those efforts in place of a + b h + c u(h) (see "Bend study" in the user guide). g and p are the model's straight line: the weighted least-squares line through the delay model at s_ref over the seventeen fit and validation efforts, divided by tau. tau is the mean slope of the inv_2 rise and fall lines in ps, and p_inv the mean of their intercepts over tau. Every side state of every input has its own model per output edge. On a pin of several states a model is named by the output edge and the state's `when` condition (`rise/!A1&!A2&B2`), and each state of a non_unate input (xnor2_1 A and B, mux2i_1 S) holds one sense. The first table gives g and p of one state per input, and per sense on a non_unate input: the state of largest rise plus fall delay in the capacitor sweep at s_ref and h = 4, named in its column. No two states tied on that sum in this run, and the state is the same at the three corners. The validation table gives every state. The lecture's values come from Table 1 and Table 2 of "Lecture 12: Logical Effort" and are given for comparison only.

The tables were printed by `scripts/le_table.py` from the model and validation files of the configured part of `opcorner steps` over every cell on the tree of commit 678970f, from an empty cache, with 10 ps forced across every edge and a 50 ps maximum step. A value marked * belongs to a model that misses and is left out of the model file (see below).

| corner | s_ref (ps) | tau (ps) | p_inv |
|---|---|---|---|
| tt_025C_1v80 | 83.95 | 12.60 | 2.66 |
| tt_025C_1v40 | 126.83 | 19.44 | 3.93 |
| tt_125C_1v80 | 91.41 | 12.95 | 2.29 |

Against the 12 ps run with the fit efforts 1/4 to 16 and no 6 or 12 (commit 1a51928), tau fell by 1.3 to 1.6% and p_inv grew by 2 to 3%. The line now runs over seventeen efforts, seven of them between 4 and 16 where there were three, and the 50 ps step with forced points moved the runs by up to 0.1 ps.

| cell | pin | edge | state: 025C_1v80 / 025C_1v40 / 125C_1v80 | g: 025C_1v80 / 025C_1v40 / 125C_1v80 | Table 1 | p: 025C_1v80 / 025C_1v40 / 125C_1v80 | Table 2 | c: 025C_1v80 / 025C_1v40 / 125C_1v80 |
|---|---|---|---|---|---|---|---|---|
| a22oi_1 | A1 | fall | A2&B1&!B2 | 0.83 / 0.79 / 0.99 | none | 3.86 / 4.62 / 4.32 | none | 0.94 / 0.95 / 0.94 |
| a22oi_1 | A1 | rise | A2&B1&!B2 | 2.42 / 2.87 / 2.12 | none | 8.08 / 10.76 / 6.91 | none | 0.20 / 0.39 / 0.34 |
| a22oi_1 | A2 | fall | A1&B1&!B2 | 0.78 / 0.76 / 0.95 | none | 3.85 / 4.74 / 4.17 | none | 0.59 / 0.63 / 0.58 |
| a22oi_1 | A2 | rise | A1&B1&!B2 | 2.46 / 2.84 / 2.18 | none | 9.60 / 12.41 / 8.25 | none | 0.11 / -0.09 / 0.18 |
| a22oi_1 | B1 | fall | A1&!A2&B2 | 0.87 / 0.84 / 1.03 | none | 2.73 / 3.67 / 2.91 | none | 1.29 / 1.27 / 1.33 |
| a22oi_1 | B1 | rise | A1&!A2&B2 | 2.46 / 2.87 / 2.18 | none | 6.93 / 9.08 / 5.86 | none | 0.35 / 0.47 / 0.42 |
| a22oi_1 | B2 | fall | A1&!A2&B1 | 0.80 / 0.77 / 0.96 | none | 2.95 / 4.03 / 3.03 | none | 0.79 / 0.76 / 0.82 |
| a22oi_1 | B2 | rise | A1&!A2&B1 | 2.49 / 2.84 / 2.22 | none | 8.54 / 10.81 / 7.27 | none | 0.10 / -0.07 / 0.15 |
| buf_2 | A | fall | - | 0.25 / 0.22 / 0.27 | none | 9.97 / 12.59 / 9.04 | none | 0.73 / 0.66 / 0.72 |
| buf_2 | A | rise | - | 0.40 / 0.43 / 0.37 | none | 6.39 / 7.62 / 6.39 | none | 0.34 / 0.31 / 0.46 |
| inv_2 | A | fall | - | 0.63 / 0.58 / 0.73 | 1 | 1.79 / 2.68 / 1.79 | p_inv | 1.53 / 1.41 / 1.61 |
| inv_2 | A | rise | - | 1.37 / 1.42 / 1.27 | 1 | 3.54 / 5.17 / 2.80 | p_inv | 1.76 / 1.96 / 1.77 |
| mux2i_1 | A0 | fall | A1&!S | 0.87 / 0.84 / 1.03 | 2 | 2.73 / 3.67 / 2.90 | 4 p_inv | 1.29 / 1.27 / 1.33 |
| mux2i_1 | A0 | rise | A1&!S | 2.45 / 2.88 / 2.16 | 2 | 7.03 / 9.18 / 5.96 | 4 p_inv | 0.42 / 0.52 / 0.52 |
| mux2i_1 | A1 | fall | A0&S | 0.87 / 0.84 / 1.03 | 2 | 2.73 / 3.67 / 2.91 | 4 p_inv | 1.29 / 1.28 / 1.34 |
| mux2i_1 | A1 | rise | A0&S | 2.45 / 2.88 / 2.17 | 2 | 7.03 / 9.18 / 5.95 | 4 p_inv | 0.42 / 0.52 / 0.52 |
| mux2i_1 | S | fall | !A0&A1 | 1.48 / 1.43 / 1.84 | 2 | 3.79 / 4.74 / 4.02 | 4 p_inv | 0.77 / 0.81 / 0.70 |
| mux2i_1 | S | rise | !A0&A1 | 5.16 / 5.76 / 4.51 | 2 | 7.51 / 10.13 / 6.43 | 4 p_inv | -0.82 / -0.57 / -0.22 |
| mux2i_1 | S | fall | A0&!A1 | 1.42 / 1.37 / 1.76 | 2 | 7.92 / 9.99 / 7.34 | 4 p_inv | 0.28 / 0.25 / 0.16 |
| mux2i_1 | S | rise | A0&!A1 | 5.02 / 5.64 / 4.35 | 2 | 7.54 / 9.79 / 7.21 | 4 p_inv | -0.94 / -0.54 / -0.46 |
| nand3_1 | A | fall | - | 1.15 / 1.14 / 1.41 | 4/3 (5/3 for 3 inputs) | 2.97 / 4.02 / 3.16 | 3 p_inv | 1.25 / 1.23 / 1.21 |
| nand3_1 | A | rise | - | 1.31 / 1.39 / 1.21 | 4/3 (5/3 for 3 inputs) | 4.14 / 5.86 / 3.37 | 3 p_inv | 1.58 / 1.60 / 1.58 |
| nand3_1 | B | fall | - | 1.09 / 1.09 / 1.35 | 4/3 (5/3 for 3 inputs) | 3.49 / 4.67 / 3.65 | 3 p_inv | 0.80 / 0.78 / 0.80 |
| nand3_1 | B | rise | - | 1.28 / 1.32 / 1.19 | 4/3 (5/3 for 3 inputs) | 5.23 / 6.96 / 4.36 | 3 p_inv | 0.96 / 1.03 / 1.08 |
| nand3_1 | C | fall | - | 1.06 / 1.06 / 1.31 | 4/3 (5/3 for 3 inputs) | 3.59 / 4.79 / 3.77 | 3 p_inv | 0.51 / 0.51 / 0.54 |
| nand3_1 | C | rise | - | 1.27 / 1.30 / 1.18 | 4/3 (5/3 for 3 inputs) | 6.00 / 7.69 / 5.04 | 3 p_inv | 0.85 / 0.82 / 1.03 |
| nor2_2 | A | fall | - | 0.57 / 0.52 / 0.67 | 5/3 | 2.70 / 3.49 / 2.84 | 2 p_inv | 0.98 / 0.96 / 1.01 |
| nor2_2 | A | rise | - | 2.48 / 2.88 / 2.21 | 5/3 | 5.60 / 7.89 / 4.59 | 2 p_inv | 0.46 / 0.64 / 0.64 |
| nor2_2 | B | fall | - | 0.61 / 0.56 / 0.70 | 5/3 | 2.01 / 2.91 / 2.03 | 2 p_inv | 1.37 / 1.27 / 1.45 |
| nor2_2 | B | rise | - | 2.56 / 2.91 / 2.30 | 5/3 | 4.68 / 6.61 / 3.81 | 2 p_inv | 1.00 / 1.05 / 0.99 |
| xnor2_1 | A | fall | !B | 1.50 / 1.45 / 1.86 | 4 | 3.81 / 4.79 / 4.05 | 8 p_inv | 0.85 / 0.87 / 0.81 |
| xnor2_1 | A | rise | !B | 4.81 / 5.63 / 4.24 | 4 | 7.61 / 10.11 / 6.45 | 8 p_inv | 0.41 / 0.18 / 0.62 |
| xnor2_1 | A | fall | B | 1.44 / 1.39 / 1.78 | 4 | 8.27 / 10.49 / 7.37 | 8 p_inv | 0.54 / 0.53 / 0.41 |
| xnor2_1 | A | rise | B | 2.40 / 2.49 / 2.17 | 4 | 5.62 / 7.20 / 5.72 | 8 p_inv | 0.02 / 0.09 / 0.18 |
| xnor2_1 | B | fall | !A | 1.31 / 1.26 / 1.61 | 4 | 3.02 / 4.15 / 3.06 | 8 p_inv | 1.11 / 1.06 / 1.17 |
| xnor2_1 | B | rise | !A | 4.66 / 5.53 / 4.09 | 4 | 6.99 / 9.01 / 5.92 | 8 p_inv | 0.72 / 0.39 / 0.90 |
| xnor2_1 | B | fall | A | 1.40 / 1.35 / 1.74 | 4 | 7.43 / 9.57 / 6.71 | 8 p_inv | 0.21 / 0.22 / -0.04 |
| xnor2_1 | B | rise | A | 1.87 / 2.01 / 1.67 | 4 | 5.50 / 7.01 / 5.69 | 8 p_inv | 0.11 / 0.21 / 0.26 |

c is the delay model's bend coefficient in units of tau. It is positive for almost every model, so the delay grows more slowly than the straight line at large h. The rise models of mux2i_1 S bend the other way.

## Where the measured values depart from the lecture's

The lecture sizes every gate for equal rise and fall drive with a PMOS twice as wide as the NMOS. The kit's cells are not so sized, which is why rise and fall differ so much.

- inv_2 has 1.0 um hvt PMOS fingers against 0.65 um NMOS fingers, a ratio of about 1.5. Its rise is slower than the lecture's inverter and its fall faster, and since tau is the mean of the two, the rise g lies above 1 and the fall g below it.
- nor2_2 puts two such PMOS in series with no extra width, so its rise g (2.2 to 2.9) is far above the lecture's 5/3 while its fall g (0.52 to 0.70) is far below.
- nand3_1 is close to the lecture's 4/3 for both edges, between the Table 1 value and the 5/3 that a three-input NAND has when sized as the lecture sizes it.
- mux2i_1 and xnor2_1 follow the same pattern against Table 1's 2 and 4: the rise g lies above and the fall g below. S of mux2i_1, which selects between both halves, has about twice the g of A0 and A1.
- The two senses of xnor2_1 differ most on the rising output. With the other input high, a rising output needs the internal inverter and g is 4.1 to 5.6, while the one-stage sense gives 1.7 to 2.5.
- The ratio of rise to fall g of inv_2 grows at 1.40 V (2.4 against 2.2 at 1.80 V) and shrinks at 125 C (1.7). The likely cause is that the hvt PMOS loses more drive than the NMOS at low supply and less at high temperature. This was not measured apart.

p departs more than g, because the kit's cells carry more diffusion on their outputs than the lecture's unit gates.

buf_2 has no entry in the lecture's tables, and the fit prints none for it. It is two inverters in series: a small one (0.42 um NMOS, 0.64 um PMOS) that the input drives and one of inv_2's size that drives the load. h counts the load against the small input, while the large stage drives it, so its g of 0.22 to 0.43 lies far below an inverter's, and its p of 6.3 to 12.4 holds the whole first stage. It is not one gate of the lecture's kind, and in the lecture's method it is two stages.

## Validation

Each model is compared with the fanout runs at h = 3/8, 3/4, 3/2, 3, 5, 7, 10 and 14 at every fanout slew, and inv_2 A and nand3_1 A at h = 1 at their ring slews. The table gives the worst unseen error of each model as a percentage, with * where it is over 5% or 2 ps.

| cell | pin | model | worst unseen delay: 025C_1v80 / 025C_1v40 / 125C_1v80 | worst unseen slew: 025C_1v80 / 025C_1v40 / 125C_1v80 |
|---|---|---|---|---|
| inv_2 | A | fall | -0.51% / +0.70% / +0.72% | +0.86% / +1.77% / -0.76% |
| inv_2 | A | rise | -0.99% / +0.91% / +0.98% | -2.41% / +2.73% / +2.00% |
| nand3_1 | A | fall | +0.63% / -0.67% / -0.57% | -1.52% / -1.53% / +1.96% |
| nand3_1 | A | rise | -0.80% / +0.64% / +0.68% | -1.77% / -1.81% / -1.66% |
| nand3_1 | B | fall | -0.90% / -0.63% / -0.81% | -1.34% / +1.22% / -1.20% |
| nand3_1 | B | rise | -0.64% / -0.57% / +0.61% | -1.37% / -1.83% / -1.54% |
| nand3_1 | C | fall | -0.76% / -0.56% / -0.47% | +0.88% / +1.63% / +0.87% |
| nand3_1 | C | rise | -0.61% / -0.69% / +0.78% | -1.39% / -1.73% / -1.42% |
| nor2_2 | A | fall | +0.66% / +0.90% / +0.76% | +0.96% / +1.77% / +1.03% |
| nor2_2 | A | rise | -0.73% / -0.56% / +0.94% | +1.17% / -1.37% / +1.44% |
| nor2_2 | B | fall | +0.67% / +0.66% / +0.88% | +0.92% / +1.86% / -0.74% |
| nor2_2 | B | rise | +1.13% / -0.96% / +1.24% | +2.52% / +1.60% / -2.32% |
| a22oi_1 | A1 | fall/A2&!B1&!B2 | +0.59% / +0.77% / +0.69% | -1.14% / +2.00% / -1.15% |
| a22oi_1 | A1 | fall/A2&!B1&B2 | +0.67% / +0.73% / -0.51% | -1.05% / +1.73% / -1.10% |
| a22oi_1 | A1 | fall/A2&B1&!B2 | +0.65% / +0.74% / -0.52% | -1.01% / -1.37% / -1.06% |
| a22oi_1 | A1 | rise/A2&!B1&!B2 | -0.60% / -0.60% / +0.53% | +6.13%* / -1.12% / -4.61% |
| a22oi_1 | A1 | rise/A2&!B1&B2 | -0.68% / -0.53% / +0.69% | +4.49% / +3.88% / -3.36% |
| a22oi_1 | A1 | rise/A2&B1&!B2 | -0.59% / -0.57% / +0.51% | -2.96% / +4.88% / -1.58% |
| a22oi_1 | A2 | fall/A1&!B1&!B2 | -0.85% / -0.37% / -0.68% | +0.78% / +1.73% / +0.77% |
| a22oi_1 | A2 | fall/A1&!B1&B2 | -0.68% / -0.51% / -0.74% | -1.09% / +1.65% / -0.86% |
| a22oi_1 | A2 | fall/A1&B1&!B2 | -0.71% / -0.50% / -0.76% | +0.68% / +1.31% / +0.69% |
| a22oi_1 | A2 | rise/A1&!B1&!B2 | -0.56% / -0.67% / -0.48% | +1.11% / -1.30% / +1.11% |
| a22oi_1 | A2 | rise/A1&!B1&B2 | -0.53% / -0.58% / -0.46% | -0.66% / +2.35% / +0.59% |
| a22oi_1 | A2 | rise/A1&B1&!B2 | -0.48% / -0.62% / -0.43% | -0.68% / +1.21% / +0.56% |
| a22oi_1 | B1 | fall/!A1&!A2&B2 | +0.60% / +0.74% / +0.65% | -1.13% / -1.47% / -1.08% |
| a22oi_1 | B1 | fall/!A1&A2&B2 | +0.58% / +0.70% / +0.62% | -1.20% / -1.46% / -1.06% |
| a22oi_1 | B1 | fall/A1&!A2&B2 | +0.60% / +0.70% / +0.62% | -1.34% / -1.30% / -1.00% |
| a22oi_1 | B1 | rise/!A1&!A2&B2 | +0.99% / -0.76% / +0.81% | -3.84% / +5.71%* / -1.93% |
| a22oi_1 | B1 | rise/!A1&A2&B2 | +0.91% / -0.94% / +1.12% | -3.50% / -2.51% / +1.99% |
| a22oi_1 | B1 | rise/A1&!A2&B2 | -0.81% / -1.00% / +0.78% | -1.50% / -2.42% / +2.22% |
| a22oi_1 | B2 | fall/!A1&!A2&B1 | -0.88% / -0.72% / -0.77% | -1.18% / +1.19% / -0.99% |
| a22oi_1 | B2 | fall/!A1&A2&B1 | -0.87% / -0.68% / -0.78% | -1.22% / +1.24% / -1.04% |
| a22oi_1 | B2 | fall/A1&!A2&B1 | -0.86% / -0.68% / -0.76% | -1.15% / +1.08% / -0.98% |
| a22oi_1 | B2 | rise/!A1&!A2&B1 | -0.68% / -0.80% / +0.56% | -1.11% / +2.07% / -1.23% |
| a22oi_1 | B2 | rise/!A1&A2&B1 | -0.82% / -1.00% / +0.78% | -1.20% / -1.63% / -0.84% |
| a22oi_1 | B2 | rise/A1&!A2&B1 | -0.82% / -1.03% / -0.72% | -1.18% / -1.71% / -0.97% |
| mux2i_1 | A0 | fall/!A1&!S | +0.75% / +0.73% / +0.63% | -1.20% / +1.73% / -1.07% |
| mux2i_1 | A0 | fall/A1&!S | +0.59% / +0.69% / +0.62% | -1.32% / -1.31% / -1.02% |
| mux2i_1 | A0 | rise/!A1&!S | -0.88% / -0.92% / +0.99% | -2.34% / +4.49% / -1.53% |
| mux2i_1 | A0 | rise/A1&!S | -0.81% / -0.99% / +0.76% | -3.02% / +4.96% / +2.41% |
| mux2i_1 | A1 | fall/!A0&S | +0.74% / +0.74% / +0.63% | -1.21% / +1.74% / -1.08% |
| mux2i_1 | A1 | fall/A0&S | +0.60% / +0.69% / +0.62% | -1.35% / -1.30% / -1.00% |
| mux2i_1 | A1 | rise/!A0&S | -0.87% / -0.92% / +1.00% | -2.33% / +4.48% / -1.54% |
| mux2i_1 | A1 | rise/A0&S | -0.81% / -0.99% / +0.76% | -3.03% / +4.97% / +2.39% |
| mux2i_1 | S | fall/!A0&A1 | -0.73% / -0.39% / -0.72% | -0.87% / +1.37% / +1.39% |
| mux2i_1 | S | fall/A0&!A1 | +0.28% / -0.21% / -0.26% | +0.73% / +0.70% / +1.12% |
| mux2i_1 | S | rise/!A0&A1 | -1.19% / -0.94% / -0.92% | +0.60% / -1.05% / +0.64% |
| mux2i_1 | S | rise/A0&!A1 | +0.53% / -0.47% / +0.33% | +0.58% / +0.60% / +0.58% |
| xnor2_1 | A | fall/!B | -0.90% / -0.47% / -0.82% | -1.33% / +1.41% / -0.99% |
| xnor2_1 | A | fall/B | -0.40% / -0.34% / +0.47% | +1.36% / +0.75% / +1.08% |
| xnor2_1 | A | rise/!B | -0.64% / -0.81% / -0.65% | -0.67% / -0.98% / +0.57% |
| xnor2_1 | A | rise/B | -0.83% / -0.38% / -0.88% | -0.79% / +1.13% / +0.95% |
| xnor2_1 | B | fall/!A | -1.31% / -0.71% / -1.18% | -1.67% / +1.15% / -1.39% |
| xnor2_1 | B | fall/A | -0.38% / -0.31% / -0.56% | +0.77% / +0.82% / -1.02% |
| xnor2_1 | B | rise/!A | -1.06% / -1.21% / -1.05% | -1.36% / -1.30% / -1.06% |
| xnor2_1 | B | rise/A | -0.74% / +0.29% / -0.69% | -0.82% / +2.68% / +2.74% |
| buf_2 | A | fall | -0.23% / +0.48% / +0.46% | -1.52% / -1.08% / -0.70% |
| buf_2 | A | rise | +0.32% / +0.35% / +0.34% | +0.78% / +0.54% / +0.72% |

| figure | tt_025C_1v80 | tt_025C_1v40 | tt_125C_1v80 |
|---|---|---|---|
| worst unseen delay | -1.31% (-1.08 ps), xnor2_1 B fall/!A at 2 s_ref, h = 3/2 | -1.21% (-5.23 ps), xnor2_1 B rise/!A at 2 s_ref, h = 3/2 | +1.24% (+3.18 ps), nor2_2 B rise at s_ref, h = 7 |
| worst at the ring slew, h = 1 | -0.51% (-0.18 ps), nand3_1 A fall slew at 34.3 ps | +0.46% (+0.20 ps), inv_2 A rise slew at 30.3 ps | -0.35% (-0.16 ps), nand3_1 A fall slew at 39.5 ps |
| largest g difference from the line through the runs | +0.009, mux2i_1 S rise/!A0&A1 | +0.006, same | +0.006, same |
| largest p difference from the line through the runs | -0.021, mux2i_1 S rise/!A0&A1 | -0.017, same | -0.015, same |
| second look, tau (9 g + p) against the h = 9 run | +1.71% (+3.37 ps), inv_2 A rise | +1.17% (+4.03 ps), inv_2 A rise | +1.64% (+2.98 ps), inv_2 A rise |

The bound is 5% or 2 ps for the unseen and ring runs and 0.05 for g and p. The second look is reported and never a miss, because g and p are a straight line through a bent curve. At h = 5, where it was taken before, the line lay below the inv_2 fall delay by 6.9%, and h = 5 is now a validation effort.

Every delay model meets its unseen runs. Two of the 174 models miss on their output-rise slew and stand in the pending list with their errors: a22oi_1 A1 rise with A2 high and B1, B2 low at tt_025C_1v80 (+6.13% at 2 s_ref and h = 10) and a22oi_1 B1 rise with A1, A2 low and B2 high at tt_025C_1v40 (+5.71% at 4 s_ref and h = 10). In both the slew steepens between h = 10 and 12 (273, 346 and 458 ps at h = 8, 10 and 12 for the first, at s_ref), and the cubic through the knots at 8 and 12 lies over the run at 10 at every slew. The copies switch while the output rises, and their falling outputs pull it back through their gate-drain capacitance, which leaves a shelf in the rising edge just below the 80% threshold. As h grows the shelf moves up the edge, and where it enters the 20-80% window the 20-80% time jumps. With the h ln h core and the fit efforts 1/4 to 16, 22 models missed at h = 6 or 12 by up to 7.1%. The cubic through the same seven efforts left 6 of them, and with the knots at 6 and 12 the two above remain. No model misses at tt_125C_1v80.

The row of a22oi_1 A1 rise with A2 high and both B low at tt_025C_1v40, which missed by +5.21% at 4 s_ref and h = 12 with h ln h, lay over the run because its shelf enters the window latest of the rising states at that corner (the run at h = 12 sits 0.42 of the way from h = 8 to 16, against 0.47 to 0.56 for the others), so the run at 12 was still low, and because the rise in slew from s_ref to 4 s_ref falls from 47 ps at h = 8 to 29 and 19 ps at 12 and 16, which Q's smooth load basis cannot follow. It meets the bound with the knot at 12 (-1.12%).
