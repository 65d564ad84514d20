# 2N-2N2P buffer drive at ss (1.6 V, 100 C, T = 40 ns)

Made by `bench/drive.sh` (`make reports`) on 2026-12-17 on the extracted netlists; ngspice 78 s.
Equal loads on X and X_N; input from a real adbuf_1 on PC0 (ideal dual-rail source on PC3),
the code alternating each cycle. Swing = the lowest high rail at PC1's mid-hold over three
cycles (X high, X_N high, X high), in % of the PC amplitude.

| buffer | largest load with >= 95% swing (fF, X and X_N each) | fan-out of adbuf inputs beside 20 fF of wire |
|---|---|---|
| hp12t__adbuf_1 | 226.3 | 447 |
| hp12t__adbuf_2 | 320.0 | 650 |
| hp12t__adbuf_4 | 640.0 | 1344 |

adbuf input capacitance at ss (Liberty, pin A): 0.0004614 pF.

| buffer | 5.0 fF | 7.1 fF | 10.0 fF | 14.1 fF | 20.0 fF | 28.3 fF | 40.0 fF | 56.6 fF | 80.0 fF | 113.1 fF | 160.0 fF | 226.3 fF | 320.0 fF | 452.5 fF | 640.0 fF | 905.1 fF | 1280.0 fF |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| hp12t__adbuf_1 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 99.7 | 97.5 | 88.1 | 67.2 | 45.4 | 26.0 | 33.7 |
| hp12t__adbuf_2 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 99.9 | 99.2 | 94.7 | 80.4 | 57.7 | 39.5 |
| hp12t__adbuf_4 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 99.9 | 99.2 | 94.7 | 80.4 |
