# hp12t datasheets

One page per 2N-2N2P gate and per entry and exit cell (second table), written by `tclsh bench/datasheets.tcl reports/datasheets` (`make reports`).
Mismatches: extracted capacitance and t_rise (5 fF) of X against X_N; NED over ordered code pairs at 10 fF, 1 MHz.

| cell | function | width (µm) | area (µm²) | C mismatch | t_rise mismatch | energy NED (pairs) |
|---|---|---|---|---|---|---|
| [hp12t__adbuf_1](hp12t__adbuf_1.md) | X = A | 5.520 | 22.52 | 0.0% | 1.2% | 0.6570 |
| [hp12t__adbuf_lvt_1](hp12t__adbuf_lvt_1.md) | X = A | 5.520 | 22.52 | 0.0% | 1.1% | 0.4237 |
| [hp12t__adbuf_2](hp12t__adbuf_2.md) | X = A | 5.520 | 22.52 | 0.0% | 0.9% | 0.6131 |
| [hp12t__adbuf_4](hp12t__adbuf_4.md) | X = A | 11.040 | 45.04 | 0.1% | 2.9% | 0.5956 |
| [hp12t__adand2_1](hp12t__adand2_1.md) | X = A & B | 8.280 | 33.78 | 0.1% | 25.2% | 0.8073 |
| [hp12t__adand2_lvt_1](hp12t__adand2_lvt_1.md) | X = A & B | 8.280 | 33.78 | 0.1% | 15.4% | 0.6152 |
| [hp12t__ador2_1](hp12t__ador2_1.md) | X = A \| B | 8.280 | 33.78 | 0.1% | 22.3% | 0.8014 |
| [hp12t__adand3_1](hp12t__adand3_1.md) | X = A & B & C | 11.040 | 45.04 | 0.4% | 36.4% | 0.8226 |
| [hp12t__ador3_1](hp12t__ador3_1.md) | X = A \| B \| C | 11.040 | 45.04 | 0.1% | 34.2% | 0.8183 |
| [hp12t__ada21o_1](hp12t__ada21o_1.md) | X = (A1 & A2) \| B1 | 11.040 | 45.04 | 0.3% | 10.0% | 0.8182 |
| [hp12t__ado21a_1](hp12t__ado21a_1.md) | X = (A1 \| A2) & B1 | 11.040 | 45.04 | 0.3% | 11.5% | 0.8253 |
| [hp12t__ada22o_1](hp12t__ada22o_1.md) | X = (A1 & A2) \| (B1 & B2) | 13.800 | 56.30 | 0.4% | 8.6% | 0.8360 |
| [hp12t__ado22a_1](hp12t__ado22a_1.md) | X = (A1 \| A2) & (B1 \| B2) | 13.800 | 56.30 | 0.3% | 7.2% | 0.8361 |
| [hp12t__ada211o_1](hp12t__ada211o_1.md) | X = (A1 & A2) \| B1 \| C1 | 13.800 | 56.30 | 0.1% | 27.6% | 0.8299 |
| [hp12t__adxor2_1](hp12t__adxor2_1.md) | X = (A & !B) \| (!A & B) | 13.800 | 56.30 | 0.3% | 1.4% | 0.7394 |
| [hp12t__adbuf_sec_1](hp12t__adbuf_sec_1.md) | X = A | 8.280 | 33.78 | 0.0% | 0.6% | 0.0225 |
| [hp12t__adand2_sec_1](hp12t__adand2_sec_1.md) | X = A & B | 13.800 | 56.30 | 0.1% | 0.8% | 0.0581 |
| [hp12t__ador2_sec_1](hp12t__ador2_sec_1.md) | X = A \| B | 13.800 | 56.30 | 2.5% | 2.4% | 0.0688 |
| [hp12t__adbuf_lvt_sec_1](hp12t__adbuf_lvt_sec_1.md) | X = A | 8.280 | 33.78 | 0.4% | 1.4% | 0.0265 |
| [hp12t__adand2_lvt_sec_1](hp12t__adand2_lvt_sec_1.md) | X = A & B | 13.800 | 56.30 | 0.1% | 1.3% | 0.0858 |
| [hp12t__adbuf_sec_2](hp12t__adbuf_sec_2.md) | X = A | 8.280 | 33.78 | 0.1% | 0.4% | 0.0166 |

Entry and exit cells (static parts on VPWR): VPWR energy per output flip at 1 MHz (T = 1000 ns), rise / fall.

| cell | what | width (µm) | area (µm²) | VPWR per flip, rise / fall (fJ) |
|---|---|---|---|---|
| [hp12t__s2d_1](hp12t__s2d_1.md) | entry: static A -> X = A, X_N = !A on PC | 6.900 | 28.15 | -0.8 / 12.4 |
| [hp12t__d2s_1](hp12t__d2s_1.md) | exit: dual rail A/A_N -> static X = A (NOR latch) | 6.900 | 28.15 | 43.3 / 26.1 |
