# OpenSTA: four-phase pipeline, tt_025C_1v80

Made by `tests/sta.sh views/lib/hp12t_tt_025C_1v80.lib` (run by `make check`): tests/cases/pipeline_sta.v, clocks PC0..PC3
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
   0.00    0.00    0.29   30.29 ^ s3g/X_N (hp12t__ador2_sec_1)
           0.00    0.00   30.29 ^ s0b/A_N (hp12t__adbuf_sec_1)
                          30.29   data arrival time

           0.00   40.00   40.00   clock PC0 (rise edge)
                   0.00   40.00   clock network delay (ideal)
                   0.00   40.00   clock reconvergence pessimism
                          40.00 ^ s0b/PC (hp12t__adbuf_sec_1)
                   2.50   42.50   library setup time
                          42.50   data required time
-----------------------------------------------------------------------
                          42.50   data required time
                         -30.29   data arrival time
-----------------------------------------------------------------------
                          12.21   slack (MET)


Startpoint: sa (rising edge-triggered flip-flop clocked by PC0)
Endpoint: ba (rising edge-triggered flip-flop clocked by PC1)
Path Group: PC1
Path Type: max

    Cap    Slew   Delay    Time   Description
-----------------------------------------------------------------------
           0.00    0.00    0.00   clock PC0 (rise edge)
                   0.00    0.00   clock network delay (ideal)
           0.00    0.00    0.00 ^ sa/PC (hp12t__s2d_1)
   0.00    0.00    0.24    0.24 ^ sa/X_N (hp12t__s2d_1)
           0.00    0.00    0.24 ^ ba/A_N (hp12t__adbuf_1)
                           0.24   data arrival time

           0.00   10.00   10.00   clock PC1 (rise edge)
                   0.00   10.00   clock network delay (ideal)
                   0.00   10.00   clock reconvergence pessimism
                          10.00 ^ ba/PC (hp12t__adbuf_1)
                   2.50   12.50   library setup time
                          12.50   data required time
-----------------------------------------------------------------------
                          12.50   data required time
                          -0.24   data arrival time
-----------------------------------------------------------------------
                          12.26   slack (MET)


Startpoint: s1a (rising edge-triggered flip-flop clocked by PC1)
Endpoint: s2g (rising edge-triggered flip-flop clocked by PC2)
Path Group: PC2
Path Type: max

    Cap    Slew   Delay    Time   Description
-----------------------------------------------------------------------
           0.00   10.00   10.00   clock PC1 (rise edge)
                   0.00   10.00   clock network delay (ideal)
           0.00    0.00   10.00 ^ s1a/PC (hp12t__adbuf_sec_1)
   0.00    0.00    0.25   10.25 ^ s1a/X_N (hp12t__adbuf_sec_1)
           0.00    0.00   10.25 ^ s2g/A_N (hp12t__adand2_sec_1)
                          10.25   data arrival time

           0.00   20.00   20.00   clock PC2 (rise edge)
                   0.00   20.00   clock network delay (ideal)
                   0.00   20.00   clock reconvergence pessimism
                          20.00 ^ s2g/PC (hp12t__adand2_sec_1)
                   2.50   22.50   library setup time
                          22.50   data required time
-----------------------------------------------------------------------
                          22.50   data required time
                         -10.25   data arrival time
-----------------------------------------------------------------------
                          12.25   slack (MET)


Startpoint: bc2 (rising edge-triggered flip-flop clocked by PC2)
Endpoint: g3 (rising edge-triggered flip-flop clocked by PC3)
Path Group: PC3
Path Type: max

    Cap    Slew   Delay    Time   Description
-----------------------------------------------------------------------
           0.00   20.00   20.00   clock PC2 (rise edge)
                   0.00   20.00   clock network delay (ideal)
           0.00    0.00   20.00 ^ bc2/PC (hp12t__adbuf_lvt_1)
   0.01    0.00    0.34   20.34 ^ bc2/X (hp12t__adbuf_lvt_1)
           0.00    0.00   20.34 ^ g3/C (hp12t__adand3_1)
                          20.34   data arrival time

           0.00   30.00   30.00   clock PC3 (rise edge)
                   0.00   30.00   clock network delay (ideal)
                   0.00   30.00   clock reconvergence pessimism
                          30.00 ^ g3/PC (hp12t__adand3_1)
                   1.25   31.25   library setup time
                          31.25   data required time
-----------------------------------------------------------------------
                          31.25   data required time
                         -20.34   data arrival time
-----------------------------------------------------------------------
                          10.91   slack (MET)


Startpoint: s3g (falling edge-triggered flip-flop clocked by PC3)
Endpoint: s0b (rising edge-triggered flip-flop clocked by PC0)
Path Group: PC0
Path Type: min

    Cap    Slew   Delay    Time   Description
-----------------------------------------------------------------------
           0.00   10.00   10.00   clock PC3 (fall edge)
                   0.00   10.00   clock network delay (ideal)
           0.00    0.00   10.00 v s3g/PC (hp12t__ador2_sec_1)
   0.00    0.41    0.24   10.24 v s3g/X (hp12t__ador2_sec_1)
           0.41    0.00   10.24 v s0b/A (hp12t__adbuf_sec_1)
                          10.24   data arrival time

           0.00    0.00    0.00   clock PC0 (rise edge)
                   0.00    0.00   clock network delay (ideal)
                   0.00    0.00   clock reconvergence pessimism
                           0.00 ^ s0b/PC (hp12t__adbuf_sec_1)
                   0.00    0.00   library hold time
                           0.00   data required time
-----------------------------------------------------------------------
                           0.00   data required time
                         -10.24   data arrival time
-----------------------------------------------------------------------
                          10.24   slack (MET)


Startpoint: sa (falling edge-triggered flip-flop clocked by PC0)
Endpoint: ba (rising edge-triggered flip-flop clocked by PC1)
Path Group: PC1
Path Type: min

    Cap    Slew   Delay    Time   Description
-----------------------------------------------------------------------
           0.00   20.00   20.00   clock PC0 (fall edge)
                   0.00   20.00   clock network delay (ideal)
           0.00    0.00   20.00 v sa/PC (hp12t__s2d_1)
   0.00    0.23    0.14   20.14 v sa/X (hp12t__s2d_1)
           0.23    0.00   20.14 v ba/A (hp12t__adbuf_1)
                          20.14   data arrival time

           0.00   10.00   10.00   clock PC1 (rise edge)
                   0.00   10.00   clock network delay (ideal)
                   0.00   10.00   clock reconvergence pessimism
                          10.00 ^ ba/PC (hp12t__adbuf_1)
                   0.00   10.00   library hold time
                          10.00   data required time
-----------------------------------------------------------------------
                          10.00   data required time
                         -20.14   data arrival time
-----------------------------------------------------------------------
                          10.14   slack (MET)


Startpoint: ba (falling edge-triggered flip-flop clocked by PC1)
Endpoint: g1 (rising edge-triggered flip-flop clocked by PC2)
Path Group: PC2
Path Type: min

    Cap    Slew   Delay    Time   Description
-----------------------------------------------------------------------
           0.00   30.00   30.00   clock PC1 (fall edge)
                   0.00   30.00   clock network delay (ideal)
           0.00    0.00   30.00 v ba/PC (hp12t__adbuf_1)
   0.00    0.34    0.20   30.20 v ba/X_N (hp12t__adbuf_1)
           0.34    0.00   30.20 v g1/A_N (hp12t__adand2_1)
                          30.20   data arrival time

           0.00   20.00   20.00   clock PC2 (rise edge)
                   0.00   20.00   clock network delay (ideal)
                   0.00   20.00   clock reconvergence pessimism
                          20.00 ^ g1/PC (hp12t__adand2_1)
                   1.25   21.25   library hold time
                          21.25   data required time
-----------------------------------------------------------------------
                          21.25   data required time
                         -30.20   data arrival time
-----------------------------------------------------------------------
                           8.95   slack (MET)


Startpoint: bc2 (falling edge-triggered flip-flop clocked by PC2)
Endpoint: g10 (rising edge-triggered flip-flop clocked by PC3)
Path Group: PC3
Path Type: min

    Cap    Slew   Delay    Time   Description
-----------------------------------------------------------------------
           0.00   40.00   40.00   clock PC2 (fall edge)
                   0.00   40.00   clock network delay (ideal)
           0.00    0.00   40.00 v bc2/PC (hp12t__adbuf_lvt_1)
   0.01    0.18    0.15   40.15 v bc2/X_N (hp12t__adbuf_lvt_1)
           0.18    0.00   40.15 v g10/B_N (hp12t__adxor2_1)
                          40.15   data arrival time

           0.00   30.00   30.00   clock PC3 (rise edge)
                   0.00   30.00   clock network delay (ideal)
                   0.00   30.00   clock reconvergence pessimism
                          30.00 ^ g10/PC (hp12t__adxor2_1)
                   1.25   31.25   library hold time
                          31.25   data required time
-----------------------------------------------------------------------
                          31.25   data required time
                         -40.15   data arrival time
-----------------------------------------------------------------------
                           8.90   slack (MET)


sta worst setup slack 10.911 ns on 93 endpoints, worst hold slack 8.902 ns on 93 at T = 40 ns
PASS sta hp12t_tt_025C_1v80.lib: setup_slack min 10.911 > 0 at period_ns=40; hold_slack min 8.902 > 0 at period_ns=40; setup_endpoints min 93 >= 1 at period_ns=40; hold_endpoints min 93 >= 1 at period_ns=40 (1 row)
```
