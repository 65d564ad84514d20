# sky130_fd_sc_hd reference: energy per input transition from a 1.8 V DC supply (tt, 25 C)

Made by `bench/kit_energy.sh` on 2026-12-17 06:28 UTC (repo at 36f93a5).
Run time 265 s; ngspice sessions (one core): 1 MHz 227.0 s, 25 MHz 128.6 s; setting of the kept
run (bench/spice_retry.sh reruns a session stopped by "Timestep too small"): 1 MHz abstol=1e-10, 25 MHz default.

Kit cells Magic-extracted from the kit GDS with parasitic C (`ext2spice cthresh 0`), for measurement
only. Each input from an ideal PWL source (100 ps edges) through a kit `inv_1` (extracted the same
way) on the copy's own driver supply; Y loaded by 5 fF, and in a second copy with its own drivers and
supplies, 10 fF. Input codes follow a de Bruijn sequence B(2^n,2) plus its first code, one code per
period T = 1/f, so each ordered pair of codes (k-1, k) is one period, the change at its start. Energy
of a pair = integral of the supply power over that period (ideal integrators in the deck, read at the period
boundaries): gate = the cell's VPWR (VPB tied to it),
gate+drivers = that plus the inverters' supply. "all pairs" includes the pairs that repeat a code
(no change: leakage only); "changing pairs" leaves them out. NED = (max-min)/max, NSD = sigma/mean
(population sigma). A driver's share can be slightly negative in a period (its input edge couples
charge back into its supply). Time step T/1000. Y checked against the Liberty function 100 ps before
each period ends.

| cell | load (fF) | f (MHz) | supply | over | min (fJ) | max (fJ) | mean (fJ) | NED | NSD |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__nand2_1 | 5 | 1 | gate | all pairs (16) | -3.6769 | 28.8804 | 5.0273 | 1.1273 | 2.1129 |
| sky130_fd_sc_hd__nand2_1 | 5 | 1 | gate+drivers | all pairs (16) | 0.0031 | 27.1948 | 11.5141 | 0.9999 | 0.8278 |
| sky130_fd_sc_hd__nand2_1 | 5 | 1 | gate | changing pairs (12) | -3.6769 | 28.8804 | 6.7006 | 1.1273 | 1.7611 |
| sky130_fd_sc_hd__nand2_1 | 5 | 1 | gate+drivers | changing pairs (12) | 2.9892 | 27.1948 | 15.3491 | 0.8901 | 0.5142 |
| sky130_fd_sc_hd__nand2_1 | 10 | 1 | gate | all pairs (16) | -3.6804 | 45.1563 | 8.1149 | 1.0815 | 2.0793 |
| sky130_fd_sc_hd__nand2_1 | 10 | 1 | gate+drivers | all pairs (16) | 0.0031 | 43.4730 | 14.6011 | 0.9999 | 0.9979 |
| sky130_fd_sc_hd__nand2_1 | 10 | 1 | gate | changing pairs (12) | -3.6804 | 45.1563 | 10.8173 | 1.0815 | 1.7304 |
| sky130_fd_sc_hd__nand2_1 | 10 | 1 | gate+drivers | changing pairs (12) | 2.9874 | 43.4730 | 19.4652 | 0.9313 | 0.7052 |
| sky130_fd_sc_hd__nand2_1 | 5 | 25 | gate | all pairs (16) | -3.6857 | 28.5639 | 4.9752 | 1.1290 | 2.1222 |
| sky130_fd_sc_hd__nand2_1 | 5 | 25 | gate+drivers | all pairs (16) | 0.0001 | 26.7978 | 11.4295 | 1.0000 | 0.8284 |
| sky130_fd_sc_hd__nand2_1 | 5 | 25 | gate | changing pairs (12) | -3.6857 | 28.5639 | 6.6313 | 1.1290 | 1.7693 |
| sky130_fd_sc_hd__nand2_1 | 5 | 25 | gate+drivers | changing pairs (12) | 2.8623 | 26.7978 | 15.2377 | 0.8932 | 0.5148 |
| sky130_fd_sc_hd__nand2_1 | 10 | 25 | gate | all pairs (16) | -3.6857 | 44.9423 | 8.0717 | 1.0820 | 2.0847 |
| sky130_fd_sc_hd__nand2_1 | 10 | 25 | gate+drivers | all pairs (16) | 0.0001 | 43.1790 | 14.5264 | 1.0000 | 0.9998 |
| sky130_fd_sc_hd__nand2_1 | 10 | 25 | gate | changing pairs (12) | -3.6857 | 44.9423 | 10.7600 | 1.0820 | 1.7352 |
| sky130_fd_sc_hd__nand2_1 | 10 | 25 | gate+drivers | changing pairs (12) | 2.8625 | 43.1790 | 19.3669 | 0.9337 | 0.7071 |
| sky130_fd_sc_hd__a21oi_1 | 5 | 1 | gate | all pairs (64) | -6.4698 | 32.7382 | 6.6511 | 1.1976 | 1.7691 |
| sky130_fd_sc_hd__a21oi_1 | 5 | 1 | gate+drivers | all pairs (64) | 0.0058 | 37.8877 | 16.5421 | 0.9998 | 0.6651 |
| sky130_fd_sc_hd__a21oi_1 | 5 | 1 | gate | changing pairs (56) | -6.4698 | 32.7382 | 7.5994 | 1.1976 | 1.6171 |
| sky130_fd_sc_hd__a21oi_1 | 5 | 1 | gate+drivers | changing pairs (56) | 2.7673 | 37.8877 | 18.9025 | 0.9270 | 0.5123 |
| sky130_fd_sc_hd__a21oi_1 | 10 | 1 | gate | all pairs (64) | -6.4697 | 49.3784 | 10.5284 | 1.1310 | 1.7614 |
| sky130_fd_sc_hd__a21oi_1 | 10 | 1 | gate+drivers | all pairs (64) | 0.0058 | 54.5473 | 20.4145 | 0.9999 | 0.7968 |
| sky130_fd_sc_hd__a21oi_1 | 10 | 1 | gate | changing pairs (56) | -6.4697 | 49.3784 | 12.0306 | 1.1310 | 1.6096 |
| sky130_fd_sc_hd__a21oi_1 | 10 | 1 | gate+drivers | changing pairs (56) | 2.7672 | 54.5473 | 23.3281 | 0.9493 | 0.6564 |
| sky130_fd_sc_hd__a21oi_1 | 5 | 25 | gate | all pairs (64) | -6.6537 | 33.1197 | 6.6002 | 1.2009 | 1.7878 |
| sky130_fd_sc_hd__a21oi_1 | 5 | 25 | gate+drivers | all pairs (64) | 0.0002 | 38.2482 | 16.4664 | 1.0000 | 0.6689 |
| sky130_fd_sc_hd__a21oi_1 | 5 | 25 | gate | changing pairs (56) | -6.6537 | 33.1197 | 7.5416 | 1.2009 | 1.6350 |
| sky130_fd_sc_hd__a21oi_1 | 5 | 25 | gate+drivers | changing pairs (56) | 2.7012 | 38.2482 | 18.8171 | 0.9294 | 0.5165 |
| sky130_fd_sc_hd__a21oi_1 | 10 | 25 | gate | all pairs (64) | -6.6536 | 49.7342 | 10.4672 | 1.1338 | 1.7744 |
| sky130_fd_sc_hd__a21oi_1 | 10 | 25 | gate+drivers | all pairs (64) | 0.0002 | 54.8325 | 20.3343 | 1.0000 | 0.8014 |
| sky130_fd_sc_hd__a21oi_1 | 10 | 25 | gate | changing pairs (56) | -6.6536 | 49.7342 | 11.9611 | 1.1338 | 1.6220 |
| sky130_fd_sc_hd__a21oi_1 | 10 | 25 | gate+drivers | changing pairs (56) | 2.7013 | 54.8325 | 23.2376 | 0.9507 | 0.6612 |
| sky130_fd_sc_hd__o22ai_1 | 5 | 1 | gate | all pairs (256) | -7.4370 | 41.5960 | 8.4592 | 1.1788 | 1.6229 |
| sky130_fd_sc_hd__o22ai_1 | 5 | 1 | gate+drivers | all pairs (256) | 0.0089 | 49.4033 | 21.4746 | 0.9998 | 0.5796 |
| sky130_fd_sc_hd__o22ai_1 | 5 | 1 | gate | changing pairs (240) | -7.4370 | 41.5960 | 9.0193 | 1.1788 | 1.5523 |
| sky130_fd_sc_hd__o22ai_1 | 5 | 1 | gate+drivers | changing pairs (240) | 0.8170 | 49.4033 | 22.9014 | 0.9835 | 0.5029 |
| sky130_fd_sc_hd__o22ai_1 | 10 | 1 | gate | all pairs (256) | -7.4385 | 58.0840 | 12.5192 | 1.1281 | 1.6474 |
| sky130_fd_sc_hd__o22ai_1 | 10 | 1 | gate+drivers | all pairs (256) | 0.0089 | 60.7040 | 25.5358 | 0.9999 | 0.6824 |
| sky130_fd_sc_hd__o22ai_1 | 10 | 1 | gate | changing pairs (240) | -7.4385 | 58.0840 | 13.3503 | 1.1281 | 1.5760 |
| sky130_fd_sc_hd__o22ai_1 | 10 | 1 | gate+drivers | changing pairs (240) | 0.8160 | 60.7040 | 27.2339 | 0.9866 | 0.6119 |
| sky130_fd_sc_hd__o22ai_1 | 5 | 25 | gate | all pairs (256) | -7.3930 | 41.2680 | 8.3515 | 1.1791 | 1.6385 |
| sky130_fd_sc_hd__o22ai_1 | 5 | 25 | gate+drivers | all pairs (256) | 0.0004 | 49.3171 | 21.3233 | 1.0000 | 0.5811 |
| sky130_fd_sc_hd__o22ai_1 | 5 | 25 | gate | changing pairs (240) | -7.3930 | 41.2680 | 8.9066 | 1.1791 | 1.5671 |
| sky130_fd_sc_hd__o22ai_1 | 5 | 25 | gate+drivers | changing pairs (240) | 0.7860 | 49.3171 | 22.7432 | 0.9841 | 0.5042 |
| sky130_fd_sc_hd__o22ai_1 | 10 | 25 | gate | all pairs (256) | -7.3930 | 57.8170 | 12.4083 | 1.1279 | 1.6586 |
| sky130_fd_sc_hd__o22ai_1 | 10 | 25 | gate+drivers | all pairs (256) | 0.0000 | 60.6470 | 25.3819 | 1.0000 | 0.6844 |
| sky130_fd_sc_hd__o22ai_1 | 10 | 25 | gate | changing pairs (240) | -7.3930 | 57.8170 | 13.2339 | 1.1279 | 1.5866 |
| sky130_fd_sc_hd__o22ai_1 | 10 | 25 | gate+drivers | changing pairs (240) | 0.7870 | 60.6470 | 27.0724 | 0.9870 | 0.6138 |

Every pair is in `build/reports/kit_energy.tsv`: columns gate, load_fF, freq_MHz, kind, code,
energy_fJ. kind pair (gate supply) / pair_drv (gate+drivers): code is from>to, the input bits in the
kit's port order, energy in fJ; pair_stat, pair_drv_stat (all pairs), change_stat, change_drv_stat
(changing pairs): code is min, max, mean (fJ) or NED, NSD (ratios).
