# OpenSTA: four-phase pipeline, ss_100C_1v60

Made by `tests/sta.sh views/lib/hp12t_ss_100C_1v60.lib` (run by `make check`): tests/cases/pipeline_sta.v, clocks PC0..PC3
with period 40 ns shifted by 90 degrees (DC0..DC3 as four more clocks), inputs 0 ns after PC3 rises (in PC0's wait), 5 fF on the output.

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
DC0                      40.00       33.75     37.50
DC1                      40.00        3.75      7.50
DC2                      40.00       13.75     17.50
DC3                      40.00       23.75     27.50
Startpoint: s3g (rising edge-triggered flip-flop clocked by PC3)
Endpoint: s0b (rising edge-triggered flip-flop clocked by PC0)
Path Group: PC0
Path Type: max

    Cap    Slew   Delay    Time   Description
-----------------------------------------------------------------------
           0.00   30.00   30.00   clock PC3 (rise edge)
                   0.00   30.00   clock network delay (ideal)
           0.00    0.00   30.00 ^ s3g/PC (hp12t__ador2_sec_1)
   0.00    0.00    0.34   30.34 ^ s3g/X_N (hp12t__ador2_sec_1)
           0.00    0.00   30.34 ^ s0b/A_N (hp12t__adbuf_sec_1)
                          30.34   data arrival time

           0.00   40.00   40.00   clock PC0 (rise edge)
                   0.00   40.00   clock network delay (ideal)
                   0.00   40.00   clock reconvergence pessimism
                          40.00 ^ s0b/PC (hp12t__adbuf_sec_1)
                   2.50   42.50   library setup time
                          42.50   data required time
-----------------------------------------------------------------------
                          42.50   data required time
                         -30.34   data arrival time
-----------------------------------------------------------------------
                          12.16   slack (MET)


Startpoint: sa (rising edge-triggered flip-flop clocked by PC0)
Endpoint: ba (rising edge-triggered flip-flop clocked by PC1)
Path Group: PC1
Path Type: max

    Cap    Slew   Delay    Time   Description
-----------------------------------------------------------------------
           0.00    0.00    0.00   clock PC0 (rise edge)
                   0.00    0.00   clock network delay (ideal)
           0.00    0.00    0.00 ^ sa/PC (hp12t__s2d_1)
   0.00    0.00    0.29    0.29 ^ sa/X (hp12t__s2d_1)
           0.00    0.00    0.29 ^ ba/A (hp12t__adbuf_1)
                           0.29   data arrival time

           0.00   10.00   10.00   clock PC1 (rise edge)
                   0.00   10.00   clock network delay (ideal)
                   0.00   10.00   clock reconvergence pessimism
                          10.00 ^ ba/PC (hp12t__adbuf_1)
                   2.50   12.50   library setup time
                          12.50   data required time
-----------------------------------------------------------------------
                          12.50   data required time
                          -0.29   data arrival time
-----------------------------------------------------------------------
                          12.21   slack (MET)


Startpoint: ba (rising edge-triggered flip-flop clocked by PC1)
Endpoint: g1 (rising edge-triggered flip-flop clocked by PC2)
Path Group: PC2
Path Type: max

    Cap    Slew   Delay    Time   Description
-----------------------------------------------------------------------
           0.00   10.00   10.00   clock PC1 (rise edge)
                   0.00   10.00   clock network delay (ideal)
           0.00    0.00   10.00 ^ ba/PC (hp12t__adbuf_1)
   0.00    0.00    0.29   10.29 ^ ba/X (hp12t__adbuf_1)
           0.00    0.00   10.29 ^ g1/A (hp12t__adand2_1)
                          10.29   data arrival time

           0.00   20.00   20.00   clock PC2 (rise edge)
                   0.00   20.00   clock network delay (ideal)
                   0.00   20.00   clock reconvergence pessimism
                          20.00 ^ g1/PC (hp12t__adand2_1)
                   1.25   21.25   library setup time
                          21.25   data required time
-----------------------------------------------------------------------
                          21.25   data required time
                         -10.29   data arrival time
-----------------------------------------------------------------------
                          10.96   slack (MET)


Startpoint: bc2 (rising edge-triggered flip-flop clocked by PC2)
Endpoint: g10 (rising edge-triggered flip-flop clocked by PC3)
Path Group: PC3
Path Type: max

    Cap    Slew   Delay    Time   Description
-----------------------------------------------------------------------
           0.00   20.00   20.00   clock PC2 (rise edge)
                   0.00   20.00   clock network delay (ideal)
           0.00    0.00   20.00 ^ bc2/PC (hp12t__adbuf_lvt_1)
   0.01    0.00    0.42   20.42 ^ bc2/X (hp12t__adbuf_lvt_1)
           0.00    0.00   20.42 ^ g10/B (hp12t__adxor2_1)
                          20.42   data arrival time

           0.00   30.00   30.00   clock PC3 (rise edge)
                   0.00   30.00   clock network delay (ideal)
                   0.00   30.00   clock reconvergence pessimism
                          30.00 ^ g10/PC (hp12t__adxor2_1)
                   1.25   31.25   library setup time
                          31.25   data required time
-----------------------------------------------------------------------
                          31.25   data required time
                         -20.42   data arrival time
-----------------------------------------------------------------------
                          10.83   slack (MET)


Startpoint: s3g (falling edge-triggered flip-flop clocked by PC3)
Endpoint: s0b (rising edge-triggered flip-flop clocked by PC0)
Path Group: PC0
Path Type: min

    Cap    Slew   Delay    Time   Description
-----------------------------------------------------------------------
           0.00   10.00   10.00   clock PC3 (fall edge)
                   0.00   10.00   clock network delay (ideal)
           0.00    0.00   10.00 v s3g/PC (hp12t__ador2_sec_1)
   0.00    0.43    0.26   10.26 v s3g/X (hp12t__ador2_sec_1)
           0.43    0.00   10.26 v s0b/A (hp12t__adbuf_sec_1)
                          10.26   data arrival time

           0.00    0.00    0.00   clock PC0 (rise edge)
                   0.00    0.00   clock network delay (ideal)
                   0.00    0.00   clock reconvergence pessimism
                           0.00 ^ s0b/PC (hp12t__adbuf_sec_1)
                   0.00    0.00   library hold time
                           0.00   data required time
-----------------------------------------------------------------------
                           0.00   data required time
                         -10.26   data arrival time
-----------------------------------------------------------------------
                          10.26   slack (MET)


Startpoint: sa (falling edge-triggered flip-flop clocked by PC0)
Endpoint: ba (rising edge-triggered flip-flop clocked by PC1)
Path Group: PC1
Path Type: min

    Cap    Slew   Delay    Time   Description
-----------------------------------------------------------------------
           0.00   20.00   20.00   clock PC0 (fall edge)
                   0.00   20.00   clock network delay (ideal)
           0.00    0.00   20.00 v sa/PC (hp12t__s2d_1)
   0.00    0.37    0.22   20.22 v sa/X (hp12t__s2d_1)
           0.37    0.00   20.22 v ba/A (hp12t__adbuf_1)
                          20.22   data arrival time

           0.00   10.00   10.00   clock PC1 (rise edge)
                   0.00   10.00   clock network delay (ideal)
                   0.00   10.00   clock reconvergence pessimism
                          10.00 ^ ba/PC (hp12t__adbuf_1)
                   1.25   11.25   library hold time
                          11.25   data required time
-----------------------------------------------------------------------
                          11.25   data required time
                         -20.22   data arrival time
-----------------------------------------------------------------------
                           8.97   slack (MET)


Startpoint: ba (falling edge-triggered flip-flop clocked by PC1)
Endpoint: ba2 (rising edge-triggered flip-flop clocked by PC2)
Path Group: PC2
Path Type: min

    Cap    Slew   Delay    Time   Description
-----------------------------------------------------------------------
           0.00   30.00   30.00   clock PC1 (fall edge)
                   0.00   30.00   clock network delay (ideal)
           0.00    0.00   30.00 v ba/PC (hp12t__adbuf_1)
   0.00    0.35    0.21   30.21 v ba/X_N (hp12t__adbuf_1)
           0.35    0.00   30.21 v ba2/A_N (hp12t__adbuf_1)
                          30.21   data arrival time

           0.00   20.00   20.00   clock PC2 (rise edge)
                   0.00   20.00   clock network delay (ideal)
                   0.00   20.00   clock reconvergence pessimism
                          20.00 ^ ba2/PC (hp12t__adbuf_1)
                   1.25   21.25   library hold time
                          21.25   data required time
-----------------------------------------------------------------------
                          21.25   data required time
                         -30.21   data arrival time
-----------------------------------------------------------------------
                           8.96   slack (MET)


Startpoint: bc2 (falling edge-triggered flip-flop clocked by PC2)
Endpoint: g10 (rising edge-triggered flip-flop clocked by PC3)
Path Group: PC3
Path Type: min

    Cap    Slew   Delay    Time   Description
-----------------------------------------------------------------------
           0.00   40.00   40.00   clock PC2 (fall edge)
                   0.00   40.00   clock network delay (ideal)
           0.00    0.00   40.00 v bc2/PC (hp12t__adbuf_lvt_1)
   0.01    0.27    0.22   40.22 v bc2/X_N (hp12t__adbuf_lvt_1)
           0.27    0.00   40.22 v g10/B_N (hp12t__adxor2_1)
                          40.22   data arrival time

           0.00   30.00   30.00   clock PC3 (rise edge)
                   0.00   30.00   clock network delay (ideal)
                   0.00   30.00   clock reconvergence pessimism
                          30.00 ^ g10/PC (hp12t__adxor2_1)
                   1.25   31.25   library hold time
                          31.25   data required time
-----------------------------------------------------------------------
                          31.25   data required time
                         -40.22   data arrival time
-----------------------------------------------------------------------
                           8.97   slack (MET)


sta worst setup slack 10.827 ns on 93 endpoints, worst hold slack 8.960 ns on 93 at T = 40 ns
PASS sta hp12t_ss_100C_1v60.lib: setup_slack min 10.827 > 0 at period_ns=40; hold_slack min 8.960 > 0 at period_ns=40; setup_endpoints min 93 >= 1 at period_ns=40; hold_endpoints min 93 >= 1 at period_ns=40 (1 row)
```
