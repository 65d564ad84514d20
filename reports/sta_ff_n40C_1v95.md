# OpenSTA: four-phase pipeline, ff_n40C_1v95

Made by `tests/sta.sh views/lib/hp12t_ff_n40C_1v95.lib` (run by `make check`): tests/cases/pipeline_sta.v, clocks PC0..PC3
with period 40 ns shifted by 90 degrees, inputs 0 ns after PC3 rises (in PC0's wait), 5 fF on the output.

```
OpenSTA 3.1.0 GITDIR-NOT Copyright (c) 2026, Parallax Software, Inc.
License GPLv3: GNU GPL version 3 <http://gnu.org/licenses/gpl.html>

This is free software, and you are free to change and redistribute it
under certain conditions; type `show_copying' for details. 
This program comes with ABSOLUTELY NO WARRANTY; for details type `show_warranty'.
Clock                   Period          Waveform
----------------------------------------------------
PC0                      40.00        0.00     20.00
PC1                      40.00       10.00     30.00
PC2                      40.00       20.00     40.00
PC3                      40.00       30.00     50.00
Startpoint: a (input port clocked by PC3)
Endpoint: sa (rising edge-triggered flip-flop clocked by PC0)
Path Group: PC0
Path Type: max

    Cap    Slew   Delay    Time   Description
-----------------------------------------------------------------------
           0.00   30.00   30.00   clock PC3 (rise edge)
                   0.00   30.00   clock network delay (ideal)
                   0.00   30.00 ^ input external delay
   0.00    0.00    0.00   30.00 ^ a (in)
           0.00    0.00   30.00 ^ sa/A (hp12t__s2d_1)
                          30.00   data arrival time

           0.00   40.00   40.00   clock PC0 (rise edge)
                   0.00   40.00   clock network delay (ideal)
                   0.00   40.00   clock reconvergence pessimism
                          40.00 ^ sa/PC (hp12t__s2d_1)
                   2.50   42.50   library setup time
                          42.50   data required time
-----------------------------------------------------------------------
                          42.50   data required time
                         -30.00   data arrival time
-----------------------------------------------------------------------
                          12.50   slack (MET)


Startpoint: sa (rising edge-triggered flip-flop clocked by PC0)
Endpoint: ba (rising edge-triggered flip-flop clocked by PC1)
Path Group: PC1
Path Type: max

    Cap    Slew   Delay    Time   Description
-----------------------------------------------------------------------
           0.00    0.00    0.00   clock PC0 (rise edge)
                   0.00    0.00   clock network delay (ideal)
           0.00    0.00    0.00 ^ sa/PC (hp12t__s2d_1)
   0.00    0.00    0.20    0.20 ^ sa/X_N (hp12t__s2d_1)
           0.00    0.00    0.20 ^ ba/A_N (hp12t__adbuf_1)
                           0.20   data arrival time

           0.00   10.00   10.00   clock PC1 (rise edge)
                   0.00   10.00   clock network delay (ideal)
                   0.00   10.00   clock reconvergence pessimism
                          10.00 ^ ba/PC (hp12t__adbuf_1)
                   2.50   12.50   library setup time
                          12.50   data required time
-----------------------------------------------------------------------
                          12.50   data required time
                          -0.20   data arrival time
-----------------------------------------------------------------------
                          12.30   slack (MET)


Startpoint: ba (rising edge-triggered flip-flop clocked by PC1)
Endpoint: ba2 (rising edge-triggered flip-flop clocked by PC2)
Path Group: PC2
Path Type: max

    Cap    Slew   Delay    Time   Description
-----------------------------------------------------------------------
           0.00   10.00   10.00   clock PC1 (rise edge)
                   0.00   10.00   clock network delay (ideal)
           0.00    0.00   10.00 ^ ba/PC (hp12t__adbuf_1)
   0.00    0.00    0.21   10.21 ^ ba/X (hp12t__adbuf_1)
           0.00    0.00   10.21 ^ ba2/A (hp12t__adbuf_1)
                          10.21   data arrival time

           0.00   20.00   20.00   clock PC2 (rise edge)
                   0.00   20.00   clock network delay (ideal)
                   0.00   20.00   clock reconvergence pessimism
                          20.00 ^ ba2/PC (hp12t__adbuf_1)
                   2.50   22.50   library setup time
                          22.50   data required time
-----------------------------------------------------------------------
                          22.50   data required time
                         -10.21   data arrival time
-----------------------------------------------------------------------
                          12.29   slack (MET)


Startpoint: bc2 (rising edge-triggered flip-flop clocked by PC2)
Endpoint: g10 (rising edge-triggered flip-flop clocked by PC3)
Path Group: PC3
Path Type: max

    Cap    Slew   Delay    Time   Description
-----------------------------------------------------------------------
           0.00   20.00   20.00   clock PC2 (rise edge)
                   0.00   20.00   clock network delay (ideal)
           0.00    0.00   20.00 ^ bc2/PC (hp12t__adbuf_lvt_1)
   0.01    0.00    0.26   20.26 ^ bc2/X (hp12t__adbuf_lvt_1)
           0.00    0.00   20.26 ^ g10/B (hp12t__adxor2_1)
                          20.26   data arrival time

           0.00   30.00   30.00   clock PC3 (rise edge)
                   0.00   30.00   clock network delay (ideal)
                   0.00   30.00   clock reconvergence pessimism
                          30.00 ^ g10/PC (hp12t__adxor2_1)
                   2.50   32.50   library setup time
                          32.50   data required time
-----------------------------------------------------------------------
                          32.50   data required time
                         -20.26   data arrival time
-----------------------------------------------------------------------
                          12.24   slack (MET)


Startpoint: a (input port clocked by PC3)
Endpoint: sa (rising edge-triggered flip-flop clocked by PC0)
Path Group: PC0
Path Type: min

    Cap    Slew   Delay    Time   Description
-----------------------------------------------------------------------
           0.00   30.00   30.00   clock PC3 (rise edge)
                   0.00   30.00   clock network delay (ideal)
                   0.00   30.00 ^ input external delay
   0.00    0.00    0.00   30.00 ^ a (in)
           0.00    0.00   30.00 ^ sa/A (hp12t__s2d_1)
                          30.00   data arrival time

           0.00    0.00    0.00   clock PC0 (rise edge)
                   0.00    0.00   clock network delay (ideal)
                   0.00    0.00   clock reconvergence pessimism
                           0.00 ^ sa/PC (hp12t__s2d_1)
                   7.50    7.50   library hold time
                           7.50   data required time
-----------------------------------------------------------------------
                           7.50   data required time
                         -30.00   data arrival time
-----------------------------------------------------------------------
                          22.50   slack (MET)


Startpoint: sa (falling edge-triggered flip-flop clocked by PC0)
Endpoint: ba (rising edge-triggered flip-flop clocked by PC1)
Path Group: PC1
Path Type: min

    Cap    Slew   Delay    Time   Description
-----------------------------------------------------------------------
           0.00   20.00   20.00   clock PC0 (fall edge)
                   0.00   20.00   clock network delay (ideal)
           0.00    0.00   20.00 v sa/PC (hp12t__s2d_1)
   0.00    0.16    0.10   20.10 v sa/X (hp12t__s2d_1)
           0.16    0.00   20.10 v ba/A (hp12t__adbuf_1)
                          20.10   data arrival time

           0.00   10.00   10.00   clock PC1 (rise edge)
                   0.00   10.00   clock network delay (ideal)
                   0.00   10.00   clock reconvergence pessimism
                          10.00 ^ ba/PC (hp12t__adbuf_1)
                   0.00   10.00   library hold time
                          10.00   data required time
-----------------------------------------------------------------------
                          10.00   data required time
                         -20.10   data arrival time
-----------------------------------------------------------------------
                          10.10   slack (MET)


Startpoint: bc (falling edge-triggered flip-flop clocked by PC1)
Endpoint: bc2 (rising edge-triggered flip-flop clocked by PC2)
Path Group: PC2
Path Type: min

    Cap    Slew   Delay    Time   Description
-----------------------------------------------------------------------
           0.00   30.00   30.00   clock PC1 (fall edge)
                   0.00   30.00   clock network delay (ideal)
           0.00    0.00   30.00 v bc/PC (hp12t__adbuf_1)
   0.00    0.27    0.15   30.15 v bc/X_N (hp12t__adbuf_1)
           0.27    0.00   30.15 v bc2/A_N (hp12t__adbuf_lvt_1)
                          30.15   data arrival time

           0.00   20.00   20.00   clock PC2 (rise edge)
                   0.00   20.00   clock network delay (ideal)
                   0.00   20.00   clock reconvergence pessimism
                          20.00 ^ bc2/PC (hp12t__adbuf_lvt_1)
                   0.00   20.00   library hold time
                          20.00   data required time
-----------------------------------------------------------------------
                          20.00   data required time
                         -30.15   data arrival time
-----------------------------------------------------------------------
                          10.15   slack (MET)


Startpoint: bc2 (falling edge-triggered flip-flop clocked by PC2)
Endpoint: g3 (rising edge-triggered flip-flop clocked by PC3)
Path Group: PC3
Path Type: min

    Cap    Slew   Delay    Time   Description
-----------------------------------------------------------------------
           0.00   40.00   40.00   clock PC2 (fall edge)
                   0.00   40.00   clock network delay (ideal)
           0.00    0.00   40.00 v bc2/PC (hp12t__adbuf_lvt_1)
   0.01    0.12    0.10   40.10 v bc2/X_N (hp12t__adbuf_lvt_1)
           0.12    0.00   40.10 v g3/C_N (hp12t__adand3_1)
                          40.10   data arrival time

           0.00   30.00   30.00   clock PC3 (rise edge)
                   0.00   30.00   clock network delay (ideal)
                   0.00   30.00   clock reconvergence pessimism
                          30.00 ^ g3/PC (hp12t__adand3_1)
                   1.25   31.25   library hold time
                          31.25   data required time
-----------------------------------------------------------------------
                          31.25   data required time
                         -40.10   data arrival time
-----------------------------------------------------------------------
                           8.85   slack (MET)


PASS sta hp12t_ff_n40C_1v95.lib four-phase pipeline at T = 40 ns: worst setup slack 12.241 ns, worst hold slack 8.852 ns
```
