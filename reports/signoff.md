# hp12t sign-off

Written by `make check` (tests/summary.sh) on 2026-12-16; suite wall time 997 s.
One line per check, as printed; counts are measured, none is typed in.

```
PASS arc_ss hp12t__adbuf_1 PC->X cell_rise: simulated 0.9221 ns, table 0.9281 ns (hp12t_ss_100C_1v60.lib)
PASS arc_ss hp12t__adbuf_lvt_1 PC->X cell_rise: simulated 0.576 ns, table 0.5758 ns (hp12t_ss_100C_1v60.lib)
PASS arc_ss hp12t__adand2_1 PC->X cell_rise: simulated 0.9918 ns, table 0.9986 ns (hp12t_ss_100C_1v60.lib)
PASS arc_ss hp12t__adand2_lvt_1 PC->X cell_rise: simulated 0.6539 ns, table 0.6522 ns (hp12t_ss_100C_1v60.lib)
PASS arc_ss hp12t__ador2_1 PC->X cell_rise: simulated 0.9398 ns, table 0.9463 ns (hp12t_ss_100C_1v60.lib)
PASS arc_ss hp12t__adand3_1 PC->X cell_rise: simulated 1.083 ns, table 1.093 ns (hp12t_ss_100C_1v60.lib)
PASS arc_ss hp12t__ador3_1 PC->X cell_rise: simulated 0.9619 ns, table 0.9688 ns (hp12t_ss_100C_1v60.lib)
PASS arc_ss hp12t__ada21o_1 PC->X cell_rise: simulated 0.9441 ns, table 0.9495 ns (hp12t_ss_100C_1v60.lib)
PASS arc_ss hp12t__ado21a_1 PC->X cell_rise: simulated 0.981 ns, table 0.9869 ns (hp12t_ss_100C_1v60.lib)
PASS arc_ss hp12t__ada22o_1 PC->X cell_rise: simulated 0.9551 ns, table 0.9602 ns (hp12t_ss_100C_1v60.lib)
PASS arc_ss hp12t__ado22a_1 PC->X cell_rise: simulated 0.9726 ns, table 0.9778 ns (hp12t_ss_100C_1v60.lib)
PASS arc_ss hp12t__ada211o_1 PC->X cell_rise: simulated 0.948 ns, table 0.9533 ns (hp12t_ss_100C_1v60.lib)
PASS arc_ss hp12t__s2d_1 PC->X cell_rise: simulated 0.9583 ns, table 0.9344 ns (hp12t_ss_100C_1v60.lib)
PASS arc_ss hp12t__inv_1 A->Y cell_fall: simulated 0.1288 ns, table 0.1276 ns (hp12t_ss_100C_1v60.lib)
PASS arc_ss hp12t__inv_2 A->Y cell_fall: simulated 0.1071 ns, table 0.1057 ns (hp12t_ss_100C_1v60.lib)
PASS arc_ss hp12t__inv_4 A->Y cell_fall: simulated 0.0932 ns, table 0.08992 ns (hp12t_ss_100C_1v60.lib)
PASS arc_ss hp12t__buf_1 A->X cell_rise: simulated 0.1827 ns, table 0.1827 ns (hp12t_ss_100C_1v60.lib)
PASS arc_ss hp12t__buf_2 A->X cell_rise: simulated 0.1944 ns, table 0.1945 ns (hp12t_ss_100C_1v60.lib)
PASS arc_ss hp12t__buf_4 A->X cell_rise: simulated 0.2371 ns, table 0.2365 ns (hp12t_ss_100C_1v60.lib)
PASS arc_ss hp12t__d2s_1 A_N->X cell_fall: simulated 0.428 ns, table 0.4255 ns (hp12t_ss_100C_1v60.lib)
PASS arc_tt hp12t__adbuf_1 PC->X cell_rise: simulated 0.7697 ns, table 0.7737 ns (hp12t_tt_025C_1v80.lib)
PASS arc_tt hp12t__adbuf_lvt_1 PC->X cell_rise: simulated 0.3381 ns, table 0.3395 ns (hp12t_tt_025C_1v80.lib)
PASS arc_tt hp12t__adand2_1 PC->X cell_rise: simulated 0.8175 ns, table 0.8218 ns (hp12t_tt_025C_1v80.lib)
PASS arc_tt hp12t__adand2_lvt_1 PC->X cell_rise: simulated 0.3843 ns, table 0.3855 ns (hp12t_tt_025C_1v80.lib)
PASS arc_tt hp12t__ador2_1 PC->X cell_rise: simulated 0.7878 ns, table 0.7924 ns (hp12t_tt_025C_1v80.lib)
PASS arc_tt hp12t__adand3_1 PC->X cell_rise: simulated 0.8784 ns, table 0.8844 ns (hp12t_tt_025C_1v80.lib)
PASS arc_tt hp12t__ador3_1 PC->X cell_rise: simulated 0.808 ns, table 0.8127 ns (hp12t_tt_025C_1v80.lib)
PASS arc_tt hp12t__ada21o_1 PC->X cell_rise: simulated 0.79 ns, table 0.794 ns (hp12t_tt_025C_1v80.lib)
PASS arc_tt hp12t__ado21a_1 PC->X cell_rise: simulated 0.8151 ns, table 0.8188 ns (hp12t_tt_025C_1v80.lib)
PASS arc_tt hp12t__ada22o_1 PC->X cell_rise: simulated 0.7972 ns, table 0.801 ns (hp12t_tt_025C_1v80.lib)
PASS arc_tt hp12t__ado22a_1 PC->X cell_rise: simulated 0.8121 ns, table 0.8158 ns (hp12t_tt_025C_1v80.lib)
PASS arc_tt hp12t__ada211o_1 PC->X cell_rise: simulated 0.7955 ns, table 0.7994 ns (hp12t_tt_025C_1v80.lib)
PASS arc_tt hp12t__s2d_1 PC->X cell_rise: simulated 0.7972 ns, table 0.7761 ns (hp12t_tt_025C_1v80.lib)
PASS arc_tt hp12t__inv_1 A->Y cell_fall: simulated 0.08924 ns, table 0.08626 ns (hp12t_tt_025C_1v80.lib)
PASS arc_tt hp12t__inv_2 A->Y cell_fall: simulated 0.07062 ns, table 0.06961 ns (hp12t_tt_025C_1v80.lib)
PASS arc_tt hp12t__inv_4 A->Y cell_fall: simulated 0.05874 ns, table 0.06016 ns (hp12t_tt_025C_1v80.lib)
PASS arc_tt hp12t__buf_1 A->X cell_rise: simulated 0.1277 ns, table 0.1298 ns (hp12t_tt_025C_1v80.lib)
PASS arc_tt hp12t__buf_2 A->X cell_rise: simulated 0.137 ns, table 0.1348 ns (hp12t_tt_025C_1v80.lib)
PASS arc_tt hp12t__buf_4 A->X cell_rise: simulated 0.1649 ns, table 0.1644 ns (hp12t_tt_025C_1v80.lib)
PASS arc_tt hp12t__d2s_1 A_N->X cell_fall: simulated 0.2798 ns, table 0.2801 ns (hp12t_tt_025C_1v80.lib)
PASS balance hp12t__ada211o_1: C(X) 2.302 fF, C(X_N) 2.303 fF, mismatch 0.1% (limit 3%)
PASS balance hp12t__ada21o_1: C(X) 2.058 fF, C(X_N) 2.065 fF, mismatch 0.3% (limit 3%)
PASS balance hp12t__ada22o_1: C(X) 2.145 fF, C(X_N) 2.137 fF, mismatch 0.4% (limit 3%)
PASS balance hp12t__adand2_1: C(X) 2.058 fF, C(X_N) 2.060 fF, mismatch 0.1% (limit 3%)
PASS balance hp12t__adand2_lvt_1: C(X) 2.070 fF, C(X_N) 2.071 fF, mismatch 0.1% (limit 3%)
PASS balance hp12t__adand3_1: C(X) 2.536 fF, C(X_N) 2.545 fF, mismatch 0.4% (limit 3%)
PASS balance hp12t__adbuf_1: C(X) 1.741 fF, C(X_N) 1.741 fF, mismatch 0.0% (limit 3%)
PASS balance hp12t__adbuf_lvt_1: C(X) 1.753 fF, C(X_N) 1.752 fF, mismatch 0.0% (limit 3%)
PASS balance hp12t__ado21a_1: C(X) 2.342 fF, C(X_N) 2.348 fF, mismatch 0.3% (limit 3%)
PASS balance hp12t__ado22a_1: C(X) 2.469 fF, C(X_N) 2.476 fF, mismatch 0.3% (limit 3%)
PASS balance hp12t__ador2_1: C(X) 2.241 fF, C(X_N) 2.244 fF, mismatch 0.1% (limit 3%)
PASS balance hp12t__ador3_1: C(X) 2.736 fF, C(X_N) 2.737 fF, mismatch 0.1% (limit 3%)
PASS block_route ci_block: utilisation 72.4% (>= 65%), 0 route violations, 0 antenna violations
PASS block_sta ci_block: PC0..PC3 at T = 40 ns, worst setup slack 10.801 ns, worst hold slack 9.036 ns
PASS block_drc_magic ci_block: 0 errors
PASS block_drc_klayout ci_block: 0 errors
PASS block_lvs ci_block: top and 22 cell classes match uniquely
PASS devcount hp12t__ada211o_1 X = (A1 & A2) | B1 | C1: cost 10N+2P equals hp12t__ada211o_1.cdl 10N+2P, hp12t__ada211o_1.lvs.spice 10N+2P, hp12t__ada211o_1.pex.spice 10N+2P
PASS devcount hp12t__ada21o_1 X = (A1 & A2) | B1: cost 8N+2P equals hp12t__ada21o_1.cdl 8N+2P, hp12t__ada21o_1.lvs.spice 8N+2P, hp12t__ada21o_1.pex.spice 8N+2P
PASS devcount hp12t__ada22o_1 X = (A1 & A2) | (B1 & B2): cost 10N+2P equals hp12t__ada22o_1.cdl 10N+2P, hp12t__ada22o_1.lvs.spice 10N+2P, hp12t__ada22o_1.pex.spice 10N+2P
PASS devcount hp12t__adand2_1 X = A & B: cost 6N+2P equals hp12t__adand2_1.cdl 6N+2P, hp12t__adand2_1.lvs.spice 6N+2P, hp12t__adand2_1.pex.spice 6N+2P
PASS devcount hp12t__adand2_lvt_1 X = A & B: cost 6N+2P equals hp12t__adand2_lvt_1.cdl 6N+2P, hp12t__adand2_lvt_1.lvs.spice 6N+2P, hp12t__adand2_lvt_1.pex.spice 6N+2P
PASS devcount hp12t__adand3_1 X = A & B & C: cost 8N+2P equals hp12t__adand3_1.cdl 8N+2P, hp12t__adand3_1.lvs.spice 8N+2P, hp12t__adand3_1.pex.spice 8N+2P
PASS devcount hp12t__adbuf_1 X = A: cost 4N+2P equals hp12t__adbuf_1.cdl 4N+2P, hp12t__adbuf_1.lvs.spice 4N+2P, hp12t__adbuf_1.pex.spice 4N+2P
PASS devcount hp12t__adbuf_lvt_1 X = A: cost 4N+2P equals hp12t__adbuf_lvt_1.cdl 4N+2P, hp12t__adbuf_lvt_1.lvs.spice 4N+2P, hp12t__adbuf_lvt_1.pex.spice 4N+2P
PASS devcount hp12t__ado21a_1 X = (A1 | A2) & B1: cost 8N+2P equals hp12t__ado21a_1.cdl 8N+2P, hp12t__ado21a_1.lvs.spice 8N+2P, hp12t__ado21a_1.pex.spice 8N+2P
PASS devcount hp12t__ado22a_1 X = (A1 | A2) & (B1 | B2): cost 10N+2P equals hp12t__ado22a_1.cdl 10N+2P, hp12t__ado22a_1.lvs.spice 10N+2P, hp12t__ado22a_1.pex.spice 10N+2P
PASS devcount hp12t__ador2_1 X = A | B: cost 6N+2P equals hp12t__ador2_1.cdl 6N+2P, hp12t__ador2_1.lvs.spice 6N+2P, hp12t__ador2_1.pex.spice 6N+2P
PASS devcount hp12t__ador3_1 X = A | B | C: cost 8N+2P equals hp12t__ador3_1.cdl 8N+2P, hp12t__ador3_1.lvs.spice 8N+2P, hp12t__ador3_1.pex.spice 8N+2P
PASS fault drc_spacing_cut caught by: drc_magic drc_klayout
PASS fault only_contact_removed caught by: lvs
PASS fault out_b_floats_in_hold caught by: lvs phase_bench
PASS fault inputs_swapped_asymmetric caught by: lvs
PASS fault ao21_A1_B1_swapped caught by: lvs phase_bench
PASS fault lef_pin_moved caught by: lef
PASS fault liberty_delay_halved caught by: lib arc_tt
PASS fault kit_cell_copy caught by: kitxor
PASS fault lef_obs_over_input caught by: pin_access
PASS fault block_wire_cut caught by: block_lvs
PASS fault block_met1_spacing caught by: block_drc_magic block_drc_klayout
PASS drc_klayout hp12t__ada211o_1 tb=0 ab=0
PASS drc_magic hp12t__ada211o_1 tb=0 ab=0
PASS lef hp12t__ada211o_1
PASS lvs hp12t__ada211o_1
PASS pin_access hp12t__ada211o_1: all 11 signal pins have access points in R0 MY MX R180
PASS drc_klayout hp12t__ada21o_1 tb=0 ab=0
PASS drc_magic hp12t__ada21o_1 tb=0 ab=0
PASS lef hp12t__ada21o_1
PASS lvs hp12t__ada21o_1
PASS pin_access hp12t__ada21o_1: all 9 signal pins have access points in R0 MY MX R180
PASS drc_klayout hp12t__ada22o_1 tb=0 ab=0
PASS drc_magic hp12t__ada22o_1 tb=0 ab=0
PASS lef hp12t__ada22o_1
PASS lvs hp12t__ada22o_1
PASS pin_access hp12t__ada22o_1: all 11 signal pins have access points in R0 MY MX R180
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
PASS drc_klayout hp12t__adand3_1 tb=0 ab=0
PASS drc_magic hp12t__adand3_1 tb=0 ab=0
PASS lef hp12t__adand3_1
PASS lvs hp12t__adand3_1
PASS pin_access hp12t__adand3_1: all 9 signal pins have access points in R0 MY MX R180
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
PASS drc_klayout hp12t__ado21a_1 tb=0 ab=0
PASS drc_magic hp12t__ado21a_1 tb=0 ab=0
PASS lef hp12t__ado21a_1
PASS lvs hp12t__ado21a_1
PASS pin_access hp12t__ado21a_1: all 9 signal pins have access points in R0 MY MX R180
PASS drc_klayout hp12t__ado22a_1 tb=0 ab=0
PASS drc_magic hp12t__ado22a_1 tb=0 ab=0
PASS lef hp12t__ado22a_1
PASS lvs hp12t__ado22a_1
PASS pin_access hp12t__ado22a_1: all 11 signal pins have access points in R0 MY MX R180
PASS drc_klayout hp12t__ador2_1 tb=0 ab=0
PASS drc_magic hp12t__ador2_1 tb=0 ab=0
PASS lef hp12t__ador2_1
PASS lvs hp12t__ador2_1
PASS pin_access hp12t__ador2_1: all 7 signal pins have access points in R0 MY MX R180
PASS drc_klayout hp12t__ador3_1 tb=0 ab=0
PASS drc_magic hp12t__ador3_1 tb=0 ab=0
PASS lef hp12t__ador3_1
PASS lvs hp12t__ador3_1
PASS pin_access hp12t__ador3_1: all 9 signal pins have access points in R0 MY MX R180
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
PASS kitxor hp12t__ada211o_1 min_ratio=0.789 nearest=sky130_fd_sc_hd__sdfstp_4 (limit 0.10, 437 kit cells)
PASS kitxor hp12t__ada21o_1 min_ratio=0.792 nearest=sky130_fd_sc_hd__edfxtp_1 (limit 0.10, 437 kit cells)
PASS kitxor hp12t__ada22o_1 min_ratio=0.792 nearest=sky130_fd_sc_hd__sdfstp_4 (limit 0.10, 437 kit cells)
PASS kitxor hp12t__adand2_1 min_ratio=0.794 nearest=sky130_fd_sc_hd__mux4_2 (limit 0.10, 437 kit cells)
PASS kitxor hp12t__adand2_lvt_1 min_ratio=0.796 nearest=sky130_fd_sc_hd__mux4_2 (limit 0.10, 437 kit cells)
PASS kitxor hp12t__adand3_1 min_ratio=0.789 nearest=sky130_fd_sc_hd__edfxtp_1 (limit 0.10, 437 kit cells)
PASS kitxor hp12t__adbuf_1 min_ratio=0.788 nearest=sky130_fd_sc_hd__dlxtp_1 (limit 0.10, 437 kit cells)
PASS kitxor hp12t__adbuf_lvt_1 min_ratio=0.790 nearest=sky130_fd_sc_hd__dlxtp_1 (limit 0.10, 437 kit cells)
PASS kitxor hp12t__ado21a_1 min_ratio=0.782 nearest=sky130_fd_sc_hd__edfxtp_1 (limit 0.10, 437 kit cells)
PASS kitxor hp12t__ado22a_1 min_ratio=0.792 nearest=sky130_fd_sc_hd__sedfxtp_2 (limit 0.10, 437 kit cells)
PASS kitxor hp12t__ador2_1 min_ratio=0.789 nearest=sky130_fd_sc_hd__mux4_2 (limit 0.10, 437 kit cells)
PASS kitxor hp12t__ador3_1 min_ratio=0.780 nearest=sky130_fd_sc_hd__edfxtp_1 (limit 0.10, 437 kit cells)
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
PASS lib hp12t_ss_100C_1v60.lib equals the regenerated one (14951 tokens)
PASS lib hp12t_tt_025C_1v80.lib equals the regenerated one (14951 tokens)
PASS drc_klayout mix mix=0
PASS drc_magic mix mix=0
PASS phase_fs hp12t__adbuf_1 17 cycles: swing 1.800 V, low 0.026 V, residual 0.551 V, t_rise 0.535 ns, t_fall 0.231 ns
PASS phase_fs hp12t__adbuf_lvt_1 17 cycles: swing 1.800 V, low 0.026 V, residual 0.158 V, t_rise 0.084 ns, t_fall 0.076 ns
PASS phase_fs hp12t__adand2_1 17 cycles: swing 1.800 V, low 0.026 V, residual 0.565 V, t_rise 0.551 ns, t_fall 0.248 ns
PASS phase_fs hp12t__adand2_lvt_1 17 cycles: swing 1.800 V, low 0.026 V, residual 0.288 V, t_rise 0.154 ns, t_fall 0.134 ns
PASS phase_fs hp12t__ador2_1 17 cycles: swing 1.800 V, low 0.026 V, residual 0.553 V, t_rise 0.476 ns, t_fall 0.203 ns
PASS phase_fs hp12t__s2d_1 17 cycles: swing 1.800 V, low 0.013 V, residual 0.556 V, t_rise 0.336 ns, t_fall 0.155 ns
PASS phase_fs hp12t__adand3_1 65 cycles: swing 1.800 V, low 0.026 V, residual 0.572 V, t_rise 0.530 ns, t_fall 0.249 ns
PASS phase_fs hp12t__ador3_1 65 cycles: swing 1.800 V, low 0.026 V, residual 0.570 V, t_rise 0.506 ns, t_fall 0.232 ns
PASS phase_fs hp12t__ada21o_1 65 cycles: swing 1.800 V, low 0.026 V, residual 0.573 V, t_rise 0.367 ns, t_fall 0.139 ns
PASS phase_fs hp12t__ado21a_1 65 cycles: swing 1.800 V, low 0.026 V, residual 0.592 V, t_rise 0.616 ns, t_fall 0.253 ns
PASS phase_fs hp12t__ada22o_1 257 cycles: swing 1.800 V, low 0.026 V, residual 0.584 V, t_rise 0.592 ns, t_fall 0.231 ns
PASS phase_fs hp12t__ado22a_1 257 cycles: swing 1.800 V, low 0.026 V, residual 0.590 V, t_rise 0.588 ns, t_fall 0.227 ns
PASS phase_fs hp12t__ada211o_1 257 cycles: swing 1.800 V, low 0.026 V, residual 0.596 V, t_rise 0.575 ns, t_fall 0.253 ns
PASS phase_fs hp12t__d2s_1 holds X = model at 4 points of 17 cycles; set 0.732 ns, reset 0.926 ns
PASS phase_ss hp12t__adbuf_1 17 cycles: swing 1.600 V, low 0.038 V, residual 0.578 V, t_rise 1.070 ns, t_fall 0.579 ns
PASS phase_ss hp12t__adbuf_lvt_1 17 cycles: swing 1.600 V, low 0.038 V, residual 0.331 V, t_rise 0.215 ns, t_fall 0.156 ns
PASS phase_ss hp12t__adand2_1 17 cycles: swing 1.600 V, low 0.038 V, residual 0.576 V, t_rise 1.063 ns, t_fall 0.613 ns
PASS phase_ss hp12t__adand2_lvt_1 17 cycles: swing 1.600 V, low 0.038 V, residual 0.413 V, t_rise 0.464 ns, t_fall 0.270 ns
PASS phase_ss hp12t__ador2_1 17 cycles: swing 1.600 V, low 0.038 V, residual 0.566 V, t_rise 0.983 ns, t_fall 0.502 ns
PASS phase_ss hp12t__s2d_1 17 cycles: swing 1.600 V, low 0.019 V, residual 0.549 V, t_rise 0.842 ns, t_fall 0.390 ns
PASS phase_ss hp12t__adand3_1 65 cycles: swing 1.600 V, low 0.038 V, residual 0.579 V, t_rise 1.007 ns, t_fall 0.613 ns
PASS phase_ss hp12t__ador3_1 65 cycles: swing 1.600 V, low 0.038 V, residual 0.580 V, t_rise 0.986 ns, t_fall 0.574 ns
PASS phase_ss hp12t__ada21o_1 65 cycles: swing 1.600 V, low 0.038 V, residual 0.577 V, t_rise 0.857 ns, t_fall 0.343 ns
PASS phase_ss hp12t__ado21a_1 65 cycles: swing 1.600 V, low 0.038 V, residual 0.602 V, t_rise 1.159 ns, t_fall 0.625 ns
PASS phase_ss hp12t__ada22o_1 257 cycles: swing 1.600 V, low 0.038 V, residual 0.592 V, t_rise 1.142 ns, t_fall 0.568 ns
PASS phase_ss hp12t__ado22a_1 257 cycles: swing 1.600 V, low 0.038 V, residual 0.600 V, t_rise 1.137 ns, t_fall 0.558 ns
PASS phase_ss hp12t__ada211o_1 257 cycles: swing 1.600 V, low 0.038 V, residual 0.600 V, t_rise 1.075 ns, t_fall 0.622 ns
PASS phase_ss hp12t__d2s_1 holds X = model at 4 points of 17 cycles; set 0.605 ns, reset 0.862 ns
PASS phase_tt hp12t__adbuf_1 17 cycles: swing 1.800 V, low 0.022 V, residual 0.678 V, t_rise 0.896 ns, t_fall 0.507 ns
PASS phase_tt hp12t__adbuf_lvt_1 17 cycles: swing 1.800 V, low 0.022 V, residual 0.382 V, t_rise 0.111 ns, t_fall 0.100 ns
PASS phase_tt hp12t__adand2_1 17 cycles: swing 1.800 V, low 0.022 V, residual 0.680 V, t_rise 0.889 ns, t_fall 0.536 ns
PASS phase_tt hp12t__adand2_lvt_1 17 cycles: swing 1.800 V, low 0.022 V, residual 0.472 V, t_rise 0.237 ns, t_fall 0.172 ns
PASS phase_tt hp12t__ador2_1 17 cycles: swing 1.800 V, low 0.022 V, residual 0.669 V, t_rise 0.820 ns, t_fall 0.438 ns
PASS phase_tt hp12t__s2d_1 17 cycles: swing 1.800 V, low 0.011 V, residual 0.649 V, t_rise 0.701 ns, t_fall 0.333 ns
PASS phase_tt hp12t__adand3_1 65 cycles: swing 1.800 V, low 0.023 V, residual 0.685 V, t_rise 0.843 ns, t_fall 0.538 ns
PASS phase_tt hp12t__ador3_1 65 cycles: swing 1.800 V, low 0.023 V, residual 0.686 V, t_rise 0.826 ns, t_fall 0.504 ns
PASS phase_tt hp12t__ada21o_1 65 cycles: swing 1.800 V, low 0.022 V, residual 0.694 V, t_rise 0.712 ns, t_fall 0.292 ns
PASS phase_tt hp12t__ado21a_1 65 cycles: swing 1.800 V, low 0.022 V, residual 0.707 V, t_rise 0.970 ns, t_fall 0.545 ns
PASS phase_tt hp12t__ada22o_1 257 cycles: swing 1.800 V, low 0.023 V, residual 0.700 V, t_rise 0.954 ns, t_fall 0.495 ns
PASS phase_tt hp12t__ado22a_1 257 cycles: swing 1.800 V, low 0.023 V, residual 0.706 V, t_rise 0.949 ns, t_fall 0.487 ns
PASS phase_tt hp12t__ada211o_1 257 cycles: swing 1.800 V, low 0.023 V, residual 0.707 V, t_rise 0.903 ns, t_fall 0.542 ns
PASS phase_tt hp12t__d2s_1 holds X = model at 4 points of 17 cycles; set 0.390 ns, reset 0.545 ns
PASS pipeline four-phase s2d-adbuf-adand2/adbuf-ador2 and the seven release-2 gates-d2s, 64 vectors
PASS sbox_levels present_sbox: 48 2N-2N2P gates, every path crosses 5 phases after entry, each gate one PC after its inputs
PASS sbox_model: the netlist on the cells' Verilog models gives tests/cases/present_sbox.txt for 32 inputs (16 in order, 16 in stride-7 order)
PASS block_route present_sbox: utilisation 73.1% (>= 65%), 0 route violations, 0 antenna violations
PASS block_sta present_sbox: PC0..PC3 at T = 40 ns, worst setup slack 12.066 ns, worst hold slack 8.865 ns
PASS block_drc_magic present_sbox: 0 errors
PASS block_drc_klayout present_sbox: 0 errors
PASS block_lvs present_sbox: top and 8 cell classes match uniquely
PASS sbox_routed_model: the netlist on the cells' Verilog models gives tests/cases/present_sbox.txt for 32 inputs (16 in order, 16 in stride-7 order)
PASS sbox_spice_ss: 32 evaluations (16 inputs, two orders) match tests/cases/present_sbox.txt, T = 40 ns, 1.6 V, 100 C, outputs within 10% of a rail; E/eval mean 313.8 fJ (NED 0.4357) at 40 ns, 218.0 fJ (NED 0.3735) at 1 MHz; ngspice 431 s, total 460 s
PASS sbox_spice_tt: 32 evaluations (16 inputs, two orders) match tests/cases/present_sbox.txt, T = 40 ns, 1.8 V, 25 C, outputs within 10% of a rail; E/eval mean 337.7 fJ (NED 0.4671) at 40 ns, 221.6 fJ (NED 0.5391) at 1 MHz; fastest passing T = 2.5 ns; ngspice 708 s, total 740 s
PASS lef hp12t_site
PASS sta hp12t_ss_100C_1v60.lib four-phase pipeline at T = 40 ns: worst setup slack 10.847 ns, worst hold slack 8.947 ns
PASS sta hp12t_tt_025C_1v80.lib four-phase pipeline at T = 40 ns: worst setup slack 10.934 ns, worst hold slack 8.884 ns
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
