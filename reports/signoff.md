# hp12t sign-off

Written by `make check` (tests/summary.sh) on 2026-12-16; suite wall time 342 s.
One line per check, as printed; counts are measured, none is typed in.

```
PASS arc_ss hp12t__adbuf_1 PC->X cell_rise: simulated 0.9173 ns, table 0.9233 ns (hp12t_ss_100C_1v60.lib)
PASS arc_ss hp12t__adbuf_lvt_1 PC->X cell_rise: simulated 0.571 ns, table 0.5706 ns (hp12t_ss_100C_1v60.lib)
PASS arc_ss hp12t__adand2_1 PC->X cell_rise: simulated 0.9726 ns, table 0.979 ns (hp12t_ss_100C_1v60.lib)
PASS arc_ss hp12t__adand2_lvt_1 PC->X cell_rise: simulated 0.6372 ns, table 0.6342 ns (hp12t_ss_100C_1v60.lib)
PASS arc_ss hp12t__ador2_1 PC->X cell_rise: simulated 0.9064 ns, table 0.9123 ns (hp12t_ss_100C_1v60.lib)
PASS arc_ss hp12t__s2d_1 PC->X cell_rise: simulated 0.9583 ns, table 0.9344 ns (hp12t_ss_100C_1v60.lib)
PASS arc_ss hp12t__inv_1 A->Y cell_fall: simulated 0.1288 ns, table 0.1276 ns (hp12t_ss_100C_1v60.lib)
PASS arc_ss hp12t__inv_2 A->Y cell_fall: simulated 0.1071 ns, table 0.1057 ns (hp12t_ss_100C_1v60.lib)
PASS arc_ss hp12t__inv_4 A->Y cell_fall: simulated 0.0932 ns, table 0.08992 ns (hp12t_ss_100C_1v60.lib)
PASS arc_ss hp12t__buf_1 A->X cell_rise: simulated 0.1827 ns, table 0.1827 ns (hp12t_ss_100C_1v60.lib)
PASS arc_ss hp12t__buf_2 A->X cell_rise: simulated 0.1944 ns, table 0.1945 ns (hp12t_ss_100C_1v60.lib)
PASS arc_ss hp12t__buf_4 A->X cell_rise: simulated 0.2371 ns, table 0.2365 ns (hp12t_ss_100C_1v60.lib)
PASS arc_ss hp12t__d2s_1 A_N->X cell_fall: simulated 0.428 ns, table 0.4255 ns (hp12t_ss_100C_1v60.lib)
PASS arc_tt hp12t__adbuf_1 PC->X cell_rise: simulated 0.7656 ns, table 0.7697 ns (hp12t_tt_025C_1v80.lib)
PASS arc_tt hp12t__adbuf_lvt_1 PC->X cell_rise: simulated 0.3339 ns, table 0.335 ns (hp12t_tt_025C_1v80.lib)
PASS arc_tt hp12t__adand2_1 PC->X cell_rise: simulated 0.8037 ns, table 0.8081 ns (hp12t_tt_025C_1v80.lib)
PASS arc_tt hp12t__adand2_lvt_1 PC->X cell_rise: simulated 0.373 ns, table 0.3736 ns (hp12t_tt_025C_1v80.lib)
PASS arc_tt hp12t__ador2_1 PC->X cell_rise: simulated 0.7599 ns, table 0.764 ns (hp12t_tt_025C_1v80.lib)
PASS arc_tt hp12t__s2d_1 PC->X cell_rise: simulated 0.7972 ns, table 0.7761 ns (hp12t_tt_025C_1v80.lib)
PASS arc_tt hp12t__inv_1 A->Y cell_fall: simulated 0.08924 ns, table 0.08626 ns (hp12t_tt_025C_1v80.lib)
PASS arc_tt hp12t__inv_2 A->Y cell_fall: simulated 0.07062 ns, table 0.06961 ns (hp12t_tt_025C_1v80.lib)
PASS arc_tt hp12t__inv_4 A->Y cell_fall: simulated 0.05874 ns, table 0.06016 ns (hp12t_tt_025C_1v80.lib)
PASS arc_tt hp12t__buf_1 A->X cell_rise: simulated 0.1277 ns, table 0.1298 ns (hp12t_tt_025C_1v80.lib)
PASS arc_tt hp12t__buf_2 A->X cell_rise: simulated 0.137 ns, table 0.1348 ns (hp12t_tt_025C_1v80.lib)
PASS arc_tt hp12t__buf_4 A->X cell_rise: simulated 0.1649 ns, table 0.1644 ns (hp12t_tt_025C_1v80.lib)
PASS arc_tt hp12t__d2s_1 A_N->X cell_fall: simulated 0.2798 ns, table 0.2801 ns (hp12t_tt_025C_1v80.lib)
PASS block_route ci_block: utilisation 71.5% (>= 65%), 0 route violations, 0 antenna violations
PASS block_sta ci_block: PC0..PC3 at T = 40 ns, worst setup slack 12.213 ns, worst hold slack 8.855 ns
PASS block_drc_magic ci_block: 0 errors
PASS block_drc_klayout ci_block: 0 errors
PASS block_lvs ci_block: top and 15 cell classes match uniquely
PASS devcount hp12t__adand2_1 X = A & B: cost 6N+2P equals hp12t__adand2_1.cdl 6N+2P, hp12t__adand2_1.lvs.spice 6N+2P, hp12t__adand2_1.pex.spice 6N+2P
PASS devcount hp12t__adand2_lvt_1 X = A & B: cost 6N+2P equals hp12t__adand2_lvt_1.cdl 6N+2P, hp12t__adand2_lvt_1.lvs.spice 6N+2P, hp12t__adand2_lvt_1.pex.spice 6N+2P
PASS devcount hp12t__adbuf_1 X = A: cost 4N+2P equals hp12t__adbuf_1.cdl 4N+2P, hp12t__adbuf_1.lvs.spice 4N+2P, hp12t__adbuf_1.pex.spice 4N+2P
PASS devcount hp12t__adbuf_lvt_1 X = A: cost 4N+2P equals hp12t__adbuf_lvt_1.cdl 4N+2P, hp12t__adbuf_lvt_1.lvs.spice 4N+2P, hp12t__adbuf_lvt_1.pex.spice 4N+2P
PASS devcount hp12t__ador2_1 X = A | B: cost 6N+2P equals hp12t__ador2_1.cdl 6N+2P, hp12t__ador2_1.lvs.spice 6N+2P, hp12t__ador2_1.pex.spice 6N+2P
PASS fault drc_spacing_cut caught by: drc_magic drc_klayout
PASS fault only_contact_removed caught by: lvs
PASS fault out_b_floats_in_hold caught by: lvs phase_bench
PASS fault inputs_swapped_asymmetric caught by: lvs
PASS fault lef_pin_moved caught by: lef
PASS fault liberty_delay_halved caught by: lib arc_tt
PASS fault kit_cell_copy caught by: kitxor
PASS fault lef_obs_over_input caught by: pin_access
PASS fault block_wire_cut caught by: block_lvs
PASS fault block_met1_spacing caught by: block_drc_magic block_drc_klayout
PASS drc_klayout hp12t__adand2_1 tb=0 ab=0
PASS drc_magic hp12t__adand2_1 tb=0 ab=0
PASS lef hp12t__adand2_1
PASS lvs hp12t__adand2_1
PASS pin_access hp12t__adand2_1: all 7 signal pins have access points in R0 MY MX R180
PASS drc_klayout hp12t__adand2_lvt_1 tb=0 ab=0
PASS drc_magic hp12t__adand2_lvt_1 tb=0 ab=0
PASS lef hp12t__adand2_lvt_1
PASS lvs hp12t__adand2_lvt_1
PASS pin_access hp12t__adand2_lvt_1: all 7 signal pins have access points in R0 MY MX R180
PASS drc_klayout hp12t__adbuf_1 tb=0 ab=0
PASS drc_magic hp12t__adbuf_1 tb=0 ab=0
PASS lef hp12t__adbuf_1
PASS lvs hp12t__adbuf_1
PASS pin_access hp12t__adbuf_1: all 5 signal pins have access points in R0 MY MX R180
PASS drc_klayout hp12t__adbuf_lvt_1 tb=0 ab=0
PASS drc_magic hp12t__adbuf_lvt_1 tb=0 ab=0
PASS lef hp12t__adbuf_lvt_1
PASS lvs hp12t__adbuf_lvt_1
PASS pin_access hp12t__adbuf_lvt_1: all 5 signal pins have access points in R0 MY MX R180
PASS drc_klayout hp12t__ador2_1 tb=0 ab=0
PASS drc_magic hp12t__ador2_1 tb=0 ab=0
PASS lef hp12t__ador2_1
PASS lvs hp12t__ador2_1
PASS pin_access hp12t__ador2_1: all 7 signal pins have access points in R0 MY MX R180
PASS drc_klayout hp12t__buf_1 tb=0 ab=0
PASS drc_magic hp12t__buf_1 tb=0 ab=0
PASS lef hp12t__buf_1
PASS lvs hp12t__buf_1
PASS pin_access hp12t__buf_1: all 2 signal pins have access points in R0 MY MX R180
PASS drc_klayout hp12t__buf_2 tb=0 ab=0
PASS drc_magic hp12t__buf_2 tb=0 ab=0
PASS lef hp12t__buf_2
PASS lvs hp12t__buf_2
PASS pin_access hp12t__buf_2: all 2 signal pins have access points in R0 MY MX R180
PASS drc_klayout hp12t__buf_4 tb=0 ab=0
PASS drc_magic hp12t__buf_4 tb=0 ab=0
PASS lef hp12t__buf_4
PASS lvs hp12t__buf_4
PASS pin_access hp12t__buf_4: all 2 signal pins have access points in R0 MY MX R180
PASS drc_klayout hp12t__conb_1 tb=0 ab=0
PASS drc_magic hp12t__conb_1 tb=0 ab=0
PASS lef hp12t__conb_1
PASS lvs hp12t__conb_1
PASS pin_access hp12t__conb_1: all 2 signal pins have access points in R0 MY MX R180
PASS drc_klayout hp12t__d2s_1 tb=0 ab=0
PASS drc_magic hp12t__d2s_1 tb=0 ab=0
PASS lef hp12t__d2s_1
PASS lvs hp12t__d2s_1
PASS pin_access hp12t__d2s_1: all 3 signal pins have access points in R0 MY MX R180
PASS drc_klayout hp12t__decap_6 tb=0 ab=0
PASS drc_magic hp12t__decap_6 tb=0 ab=0
PASS lef hp12t__decap_6
PASS lvs hp12t__decap_6
PASS pin_access hp12t__decap_6: all 0 signal pins have access points in R0 MY MX R180
PASS drc_klayout hp12t__fill_1 tb=0 ab=0
PASS drc_magic hp12t__fill_1 tb=0 ab=0
PASS lef hp12t__fill_1
PASS lvs hp12t__fill_1 (no devices; ports VGND VNB VPB VPWR)
PASS pin_access hp12t__fill_1: all 0 signal pins have access points in R0 MY MX R180
PASS drc_klayout hp12t__fill_2 tb=0 ab=0
PASS drc_magic hp12t__fill_2 tb=0 ab=0
PASS lef hp12t__fill_2
PASS lvs hp12t__fill_2 (no devices; ports VGND VNB VPB VPWR)
PASS pin_access hp12t__fill_2: all 0 signal pins have access points in R0 MY MX R180
PASS drc_klayout hp12t__fill_4 tb=0 ab=0
PASS drc_magic hp12t__fill_4 tb=0 ab=0
PASS lef hp12t__fill_4
PASS lvs hp12t__fill_4 (no devices; ports VGND VNB VPB VPWR)
PASS pin_access hp12t__fill_4: all 0 signal pins have access points in R0 MY MX R180
PASS drc_klayout hp12t__inv_1 tb=0 ab=0
PASS drc_magic hp12t__inv_1 tb=0 ab=0
PASS lef hp12t__inv_1
PASS lvs hp12t__inv_1
PASS pin_access hp12t__inv_1: all 2 signal pins have access points in R0 MY MX R180
PASS drc_klayout hp12t__inv_2 tb=0 ab=0
PASS drc_magic hp12t__inv_2 tb=0 ab=0
PASS lef hp12t__inv_2
PASS lvs hp12t__inv_2
PASS pin_access hp12t__inv_2: all 2 signal pins have access points in R0 MY MX R180
PASS drc_klayout hp12t__inv_4 tb=0 ab=0
PASS drc_magic hp12t__inv_4 tb=0 ab=0
PASS lef hp12t__inv_4
PASS lvs hp12t__inv_4
PASS pin_access hp12t__inv_4: all 2 signal pins have access points in R0 MY MX R180
PASS drc_klayout hp12t__s2d_1 tb=0 ab=0
PASS drc_magic hp12t__s2d_1 tb=0 ab=0
PASS lef hp12t__s2d_1
PASS lvs hp12t__s2d_1
PASS pin_access hp12t__s2d_1: all 4 signal pins have access points in R0 MY MX R180
PASS drc_klayout hp12t__tap_1 tb=0 ab=0
PASS drc_magic hp12t__tap_1 tb=0 ab=0
PASS lef hp12t__tap_1
PASS lvs hp12t__tap_1 (no devices; ports VGND VPWR)
PASS pin_access hp12t__tap_1: all 0 signal pins have access points in R0 MY MX R180
PASS kit_sbox: 17 kit cells, 107.603200 um^2, all 16 outputs correct at 40 and 1000 ns; mean gate energy 146.2 fJ (T=40 ns), 147.6 fJ (T=1000 ns); gate+drivers 193.2 / 194.7 fJ; NED 0.7434/0.7410, NSD 0.3640/0.3627
PASS kitxor hp12t__adand2_1 min_ratio=0.798 nearest=sky130_fd_sc_hd__mux4_2 (limit 0.10, 437 kit cells)
PASS kitxor hp12t__adand2_lvt_1 min_ratio=0.800 nearest=sky130_fd_sc_hd__mux4_2 (limit 0.10, 437 kit cells)
PASS kitxor hp12t__adbuf_1 min_ratio=0.787 nearest=sky130_fd_sc_hd__dlxtp_1 (limit 0.10, 437 kit cells)
PASS kitxor hp12t__adbuf_lvt_1 min_ratio=0.790 nearest=sky130_fd_sc_hd__dlxtp_1 (limit 0.10, 437 kit cells)
PASS kitxor hp12t__ador2_1 min_ratio=0.796 nearest=sky130_fd_sc_hd__mux4_2 (limit 0.10, 437 kit cells)
PASS kitxor hp12t__buf_1 min_ratio=0.783 nearest=sky130_fd_sc_hd__decap_6 (limit 0.10, 437 kit cells)
PASS kitxor hp12t__buf_2 min_ratio=0.793 nearest=sky130_fd_sc_hd__a2111o_1 (limit 0.10, 437 kit cells)
PASS kitxor hp12t__buf_4 min_ratio=0.797 nearest=sky130_fd_sc_hd__dlxbp_1 (limit 0.10, 437 kit cells)
PASS kitxor hp12t__conb_1 min_ratio=0.787 nearest=sky130_fd_sc_hd__lpflow_bleeder_1 (limit 0.10, 437 kit cells)
PASS kitxor hp12t__d2s_1 min_ratio=0.787 nearest=sky130_fd_sc_hd__dlxbp_1 (limit 0.10, 437 kit cells)
PASS kitxor hp12t__decap_6 min_ratio=0.772 nearest=sky130_fd_sc_hd__or3_2 (limit 0.10, 437 kit cells)
PASS kitxor hp12t__fill_1 min_ratio=0.667 nearest=sky130_fd_sc_hd__fill_1 (limit 0.10, 437 kit cells)
PASS kitxor hp12t__fill_2 min_ratio=0.667 nearest=sky130_fd_sc_hd__fill_2 (limit 0.10, 437 kit cells)
PASS kitxor hp12t__fill_4 min_ratio=0.667 nearest=sky130_fd_sc_hd__fill_4 (limit 0.10, 437 kit cells)
PASS kitxor hp12t__inv_1 min_ratio=0.767 nearest=sky130_fd_sc_hd__decap_3 (limit 0.10, 437 kit cells)
PASS kitxor hp12t__inv_2 min_ratio=0.782 nearest=sky130_fd_sc_hd__lpflow_decapkapwr_6 (limit 0.10, 437 kit cells)
PASS kitxor hp12t__inv_4 min_ratio=0.792 nearest=sky130_fd_sc_hd__lpflow_decapkapwr_12 (limit 0.10, 437 kit cells)
PASS kitxor hp12t__s2d_1 min_ratio=0.790 nearest=sky130_fd_sc_hd__dlxbp_1 (limit 0.10, 437 kit cells)
PASS kitxor hp12t__tap_1 min_ratio=0.694 nearest=sky130_fd_sc_hd__fill_2 (limit 0.10, 437 kit cells)
PASS lib hp12t_ss_100C_1v60.lib equals the regenerated one (6851 tokens)
PASS lib hp12t_tt_025C_1v80.lib equals the regenerated one (6851 tokens)
PASS drc_klayout mix mix=0
PASS drc_magic mix mix=0
PASS phase_fs hp12t__adbuf_1 17 cycles: swing 1.799998e+00 V, low 2.588713e-02 V, residual 5.503887e-01 V, t_rise 0.533 ns, t_fall 0.230 ns
PASS phase_fs hp12t__adbuf_lvt_1 17 cycles: swing 1.799998e+00 V, low 2.596424e-02 V, residual 1.578219e-01 V, t_rise 0.083 ns, t_fall 0.075 ns
PASS phase_fs hp12t__adand2_1 17 cycles: swing 1.799913e+00 V, low 2.588932e-02 V, residual 5.639202e-01 V, t_rise 0.541 ns, t_fall 0.244 ns
PASS phase_fs hp12t__adand2_lvt_1 17 cycles: swing 1.799897e+00 V, low 2.596642e-02 V, residual 2.895447e-01 V, t_rise 0.150 ns, t_fall 0.131 ns
PASS phase_fs hp12t__ador2_1 17 cycles: swing 1.799913e+00 V, low 2.588814e-02 V, residual 5.510762e-01 V, t_rise 0.449 ns, t_fall 0.194 ns
PASS phase_fs hp12t__s2d_1 17 cycles: swing 1.800000e+00 V, low 1.297393e-02 V, residual 5.557728e-01 V, t_rise 0.336 ns, t_fall 0.155 ns
PASS phase_fs hp12t__d2s_1 holds X = model at 4 points of 17 cycles; set 0.734 ns, reset 0.929 ns
PASS phase_ss hp12t__adbuf_1 17 cycles: swing 1.599999e+00 V, low 3.816549e-02 V, residual 5.777340e-01 V, t_rise 1.068 ns, t_fall 0.576 ns
PASS phase_ss hp12t__adbuf_lvt_1 17 cycles: swing 1.599999e+00 V, low 3.769365e-02 V, residual 3.299134e-01 V, t_rise 0.212 ns, t_fall 0.154 ns
PASS phase_ss hp12t__adand2_1 17 cycles: swing 1.599910e+00 V, low 3.834534e-02 V, residual 5.752599e-01 V, t_rise 1.054 ns, t_fall 0.606 ns
PASS phase_ss hp12t__adand2_lvt_1 17 cycles: swing 1.599879e+00 V, low 3.786909e-02 V, residual 4.138928e-01 V, t_rise 0.450 ns, t_fall 0.265 ns
PASS phase_ss hp12t__ador2_1 17 cycles: swing 1.599911e+00 V, low 3.834948e-02 V, residual 5.658460e-01 V, t_rise 0.951 ns, t_fall 0.480 ns
PASS phase_ss hp12t__s2d_1 17 cycles: swing 1.600000e+00 V, low 1.936162e-02 V, residual 5.486395e-01 V, t_rise 0.842 ns, t_fall 0.390 ns
PASS phase_ss hp12t__d2s_1 holds X = model at 4 points of 17 cycles; set 0.606 ns, reset 0.863 ns
PASS phase_tt hp12t__adbuf_1 17 cycles: swing 1.800000e+00 V, low 2.192713e-02 V, residual 6.774395e-01 V, t_rise 0.894 ns, t_fall 0.505 ns
PASS phase_tt hp12t__adbuf_lvt_1 17 cycles: swing 1.800000e+00 V, low 2.184619e-02 V, residual 3.814869e-01 V, t_rise 0.110 ns, t_fall 0.099 ns
PASS phase_tt hp12t__adand2_1 17 cycles: swing 1.799921e+00 V, low 2.242115e-02 V, residual 6.797094e-01 V, t_rise 0.883 ns, t_fall 0.529 ns
PASS phase_tt hp12t__adand2_lvt_1 17 cycles: swing 1.799904e+00 V, low 2.233611e-02 V, residual 4.733255e-01 V, t_rise 0.230 ns, t_fall 0.169 ns
PASS phase_tt hp12t__ador2_1 17 cycles: swing 1.799922e+00 V, low 2.243510e-02 V, residual 6.678780e-01 V, t_rise 0.794 ns, t_fall 0.417 ns
PASS phase_tt hp12t__s2d_1 17 cycles: swing 1.800000e+00 V, low 1.146484e-02 V, residual 6.492134e-01 V, t_rise 0.701 ns, t_fall 0.333 ns
PASS phase_tt hp12t__d2s_1 holds X = model at 4 points of 17 cycles; set 0.391 ns, reset 0.545 ns
PASS pipeline four-phase s2d-adbuf-adand2/adbuf-ador2-d2s, 64 vectors
PASS sbox_levels present_sbox: 48 2N-2N2P gates, every path crosses 5 phases after entry, each gate one PC after its inputs
PASS sbox_model: the netlist on the cells' Verilog models gives tests/cases/present_sbox.txt for 32 inputs (16 in order, 16 in stride-7 order)
PASS block_route present_sbox: utilisation 73.1% (>= 65%), 0 route violations, 0 antenna violations
PASS block_sta present_sbox: PC0..PC3 at T = 40 ns, worst setup slack 12.089 ns, worst hold slack 8.871 ns
PASS block_drc_magic present_sbox: 0 errors
PASS block_drc_klayout present_sbox: 0 errors
PASS block_lvs present_sbox: top and 8 cell classes match uniquely
PASS sbox_routed_model: the netlist on the cells' Verilog models gives tests/cases/present_sbox.txt for 32 inputs (16 in order, 16 in stride-7 order)
PASS sbox_spice_ss: 32 evaluations (16 inputs, two orders) match tests/cases/present_sbox.txt, T = 40 ns, 1.6 V, 100 C, outputs within 10% of a rail; E/eval mean 257.4 fJ (NED 0.4225) at 40 ns, 191.5 fJ (NED 0.4368) at 1 MHz; ngspice 69 s, total 82 s
PASS sbox_spice_tt: 32 evaluations (16 inputs, two orders) match tests/cases/present_sbox.txt, T = 40 ns, 1.8 V, 25 C, outputs within 10% of a rail; E/eval mean 271.8 fJ (NED 0.4413) at 40 ns, 184.4 fJ (NED 0.5651) at 1 MHz; fastest passing T = 2.5 ns; ngspice 159 s, total 177 s
PASS lef hp12t_site
PASS sta hp12t_ss_100C_1v60.lib four-phase pipeline at T = 40 ns: worst setup slack 10.922 ns, worst hold slack 8.867 ns
PASS sta hp12t_tt_025C_1v80.lib four-phase pipeline at T = 40 ns: worst setup slack 12.246 ns, worst hold slack 8.832 ns
PASS static_ss inv_1,inv_2,inv_4,buf_1,buf_2,buf_4 match the Verilog model on 8 vectors (5 fF each); tpd inv_1 8.992427e-11 s inv_2 7.045572e-11 s inv_4 6.023459e-11 s buf_1 1.453035e-10 s buf_2 1.559505e-10 s buf_4 1.983266e-10 s
PASS static_ss conb_1 HI=1.580514e+00 V LO=6.227113e-03 V under 1 Mohm loads (>=95%/<=5% of 1.6 V)
PASS static_ss decap_6 C=9.90 fF (>= 3 fF)
PASS static_tt inv_1,inv_2,inv_4,buf_1,buf_2,buf_4 match the Verilog model on 8 vectors (5 fF each); tpd inv_1 6.057537e-11 s inv_2 4.880187e-11 s inv_4 4.149515e-11 s buf_1 1.023226e-10 s buf_2 1.061011e-10 s buf_4 1.310302e-10 s
PASS static_tt specify inv_1 A->Y 61 ps vs simulated 6.057537e-11 s (within 10%)
PASS static_tt specify inv_2 A->Y 49 ps vs simulated 4.880187e-11 s (within 10%)
PASS static_tt specify inv_4 A->Y 41 ps vs simulated 4.149515e-11 s (within 10%)
PASS static_tt specify buf_1 A->X 102 ps vs simulated 1.023226e-10 s (within 10%)
PASS static_tt specify buf_2 A->X 106 ps vs simulated 1.061011e-10 s (within 10%)
PASS static_tt specify buf_4 A->X 131 ps vs simulated 1.310302e-10 s (within 10%)
PASS static_tt conb_1 HI=1.783665e+00 V LO=4.136182e-03 V under 1 Mohm loads (>=95%/<=5% of 1.8 V)
PASS static_tt decap_6 C=10.02 fF (>= 3 fF)
PASS tap_continuity tap_1 ties VPB=hp12t__inv_1_0/VPB to VPWR and VNB=VSUBS to VGND
```
