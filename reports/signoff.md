# hp12t sign-off

Written by `make check` (tests/summary.sh) on 2026-12-16; suite wall time 78 s.
One line per check, as printed; counts are measured, none is typed in.

```
PASS arc_ss hp12t__adbuf_1 PC->X cell_rise: simulated 0.9171 ns, table 0.9232 ns (hp12t_ss_100C_1v60.lib)
PASS arc_ss hp12t__adbuf_lvt_1 PC->X cell_rise: simulated 0.5708 ns, table 0.5704 ns (hp12t_ss_100C_1v60.lib)
PASS arc_ss hp12t__adand2_1 PC->X cell_rise: simulated 0.9721 ns, table 0.9785 ns (hp12t_ss_100C_1v60.lib)
PASS arc_ss hp12t__adand2_lvt_1 PC->X cell_rise: simulated 0.6363 ns, table 0.6336 ns (hp12t_ss_100C_1v60.lib)
PASS arc_ss hp12t__ador2_1 PC->X cell_rise: simulated 0.9054 ns, table 0.9117 ns (hp12t_ss_100C_1v60.lib)
PASS arc_ss hp12t__s2d_1 PC->X cell_rise: simulated 0.9514 ns, table 0.9281 ns (hp12t_ss_100C_1v60.lib)
PASS arc_ss hp12t__inv_1 A->Y cell_fall: simulated 0.1288 ns, table 0.1276 ns (hp12t_ss_100C_1v60.lib)
PASS arc_ss hp12t__buf_1 A->X cell_rise: simulated 0.1827 ns, table 0.1827 ns (hp12t_ss_100C_1v60.lib)
PASS arc_ss hp12t__d2s_1 A_N->X cell_fall: simulated 0.4257 ns, table 0.4231 ns (hp12t_ss_100C_1v60.lib)
PASS arc_tt hp12t__adbuf_1 PC->X cell_rise: simulated 0.7654 ns, table 0.7696 ns (hp12t_tt_025C_1v80.lib)
PASS arc_tt hp12t__adbuf_lvt_1 PC->X cell_rise: simulated 0.3338 ns, table 0.3349 ns (hp12t_tt_025C_1v80.lib)
PASS arc_tt hp12t__adand2_1 PC->X cell_rise: simulated 0.8032 ns, table 0.8076 ns (hp12t_tt_025C_1v80.lib)
PASS arc_tt hp12t__adand2_lvt_1 PC->X cell_rise: simulated 0.3724 ns, table 0.3731 ns (hp12t_tt_025C_1v80.lib)
PASS arc_tt hp12t__ador2_1 PC->X cell_rise: simulated 0.7592 ns, table 0.7636 ns (hp12t_tt_025C_1v80.lib)
PASS arc_tt hp12t__s2d_1 PC->X cell_rise: simulated 0.7927 ns, table 0.7724 ns (hp12t_tt_025C_1v80.lib)
PASS arc_tt hp12t__inv_1 A->Y cell_fall: simulated 0.08924 ns, table 0.08626 ns (hp12t_tt_025C_1v80.lib)
PASS arc_tt hp12t__buf_1 A->X cell_rise: simulated 0.1277 ns, table 0.1298 ns (hp12t_tt_025C_1v80.lib)
PASS arc_tt hp12t__d2s_1 A_N->X cell_fall: simulated 0.2783 ns, table 0.2783 ns (hp12t_tt_025C_1v80.lib)
PASS devcount hp12t__adand2_1 X = A & B: cost 6N+2P equals hp12t__adand2_1.cdl 6N+2P, hp12t__adand2_1.lvs.spice 6N+2P, hp12t__adand2_1.pex.spice 6N+2P
PASS devcount hp12t__adand2_lvt_1 X = A & B: cost 6N+2P equals hp12t__adand2_lvt_1.cdl 6N+2P, hp12t__adand2_lvt_1.lvs.spice 6N+2P, hp12t__adand2_lvt_1.pex.spice 6N+2P
PASS devcount hp12t__adbuf_1 X = A: cost 4N+2P equals hp12t__adbuf_1.cdl 4N+2P, hp12t__adbuf_1.lvs.spice 4N+2P, hp12t__adbuf_1.pex.spice 4N+2P
PASS devcount hp12t__adbuf_lvt_1 X = A: cost 4N+2P equals hp12t__adbuf_lvt_1.cdl 4N+2P, hp12t__adbuf_lvt_1.lvs.spice 4N+2P, hp12t__adbuf_lvt_1.pex.spice 4N+2P
PASS devcount hp12t__ador2_1 X = A | B: cost 6N+2P equals hp12t__ador2_1.cdl 6N+2P, hp12t__ador2_1.lvs.spice 6N+2P, hp12t__ador2_1.pex.spice 6N+2P
PASS fault drc_spacing_cut caught by: drc_magic drc_klayout
PASS fault only_contact_removed caught by: lvs
PASS fault out_b_floats_in_hold caught by: lvs phase_bench
PASS fault lef_pin_moved caught by: lef
PASS fault liberty_delay_halved caught by: lib arc_tt
PASS fault kit_cell_copy caught by: kitxor
PASS drc_klayout hp12t__adand2_1 tb=0 ab=0
PASS drc_magic hp12t__adand2_1 tb=0 ab=0
PASS lef hp12t__adand2_1
PASS lvs hp12t__adand2_1
PASS drc_klayout hp12t__adand2_lvt_1 tb=0 ab=0
PASS drc_magic hp12t__adand2_lvt_1 tb=0 ab=0
PASS lef hp12t__adand2_lvt_1
PASS lvs hp12t__adand2_lvt_1
PASS drc_klayout hp12t__adbuf_1 tb=0 ab=0
PASS drc_magic hp12t__adbuf_1 tb=0 ab=0
PASS lef hp12t__adbuf_1
PASS lvs hp12t__adbuf_1
PASS drc_klayout hp12t__adbuf_lvt_1 tb=0 ab=0
PASS drc_magic hp12t__adbuf_lvt_1 tb=0 ab=0
PASS lef hp12t__adbuf_lvt_1
PASS lvs hp12t__adbuf_lvt_1
PASS drc_klayout hp12t__ador2_1 tb=0 ab=0
PASS drc_magic hp12t__ador2_1 tb=0 ab=0
PASS lef hp12t__ador2_1
PASS lvs hp12t__ador2_1
PASS drc_klayout hp12t__buf_1 tb=0 ab=0
PASS drc_magic hp12t__buf_1 tb=0 ab=0
PASS lef hp12t__buf_1
PASS lvs hp12t__buf_1
PASS drc_klayout hp12t__conb_1 tb=0 ab=0
PASS drc_magic hp12t__conb_1 tb=0 ab=0
PASS lef hp12t__conb_1
PASS lvs hp12t__conb_1
PASS drc_klayout hp12t__d2s_1 tb=0 ab=0
PASS drc_magic hp12t__d2s_1 tb=0 ab=0
PASS lef hp12t__d2s_1
PASS lvs hp12t__d2s_1
PASS drc_klayout hp12t__decap_6 tb=0 ab=0
PASS drc_magic hp12t__decap_6 tb=0 ab=0
PASS lef hp12t__decap_6
PASS lvs hp12t__decap_6
PASS drc_klayout hp12t__fill_1 tb=0 ab=0
PASS drc_magic hp12t__fill_1 tb=0 ab=0
PASS lef hp12t__fill_1
PASS lvs hp12t__fill_1 (no devices; ports VGND VNB VPB VPWR)
PASS drc_klayout hp12t__fill_2 tb=0 ab=0
PASS drc_magic hp12t__fill_2 tb=0 ab=0
PASS lef hp12t__fill_2
PASS lvs hp12t__fill_2 (no devices; ports VGND VNB VPB VPWR)
PASS drc_klayout hp12t__fill_4 tb=0 ab=0
PASS drc_magic hp12t__fill_4 tb=0 ab=0
PASS lef hp12t__fill_4
PASS lvs hp12t__fill_4 (no devices; ports VGND VNB VPB VPWR)
PASS drc_klayout hp12t__inv_1 tb=0 ab=0
PASS drc_magic hp12t__inv_1 tb=0 ab=0
PASS lef hp12t__inv_1
PASS lvs hp12t__inv_1
PASS drc_klayout hp12t__s2d_1 tb=0 ab=0
PASS drc_magic hp12t__s2d_1 tb=0 ab=0
PASS lef hp12t__s2d_1
PASS lvs hp12t__s2d_1
PASS drc_klayout hp12t__tap_1 tb=0 ab=0
PASS drc_magic hp12t__tap_1 tb=0 ab=0
PASS lef hp12t__tap_1
PASS lvs hp12t__tap_1 (no devices; ports VGND VPWR)
PASS kitxor hp12t__adand2_1 min_ratio=0.798 nearest=sky130_fd_sc_hd__mux4_2 (limit 0.10, 437 kit cells)
PASS kitxor hp12t__adand2_lvt_1 min_ratio=0.800 nearest=sky130_fd_sc_hd__mux4_2 (limit 0.10, 437 kit cells)
PASS kitxor hp12t__adbuf_1 min_ratio=0.789 nearest=sky130_fd_sc_hd__dlxtp_1 (limit 0.10, 437 kit cells)
PASS kitxor hp12t__adbuf_lvt_1 min_ratio=0.791 nearest=sky130_fd_sc_hd__dlxtp_1 (limit 0.10, 437 kit cells)
PASS kitxor hp12t__ador2_1 min_ratio=0.798 nearest=sky130_fd_sc_hd__fa_2 (limit 0.10, 437 kit cells)
PASS kitxor hp12t__buf_1 min_ratio=0.783 nearest=sky130_fd_sc_hd__decap_6 (limit 0.10, 437 kit cells)
PASS kitxor hp12t__conb_1 min_ratio=0.787 nearest=sky130_fd_sc_hd__lpflow_bleeder_1 (limit 0.10, 437 kit cells)
PASS kitxor hp12t__d2s_1 min_ratio=0.788 nearest=sky130_fd_sc_hd__dlxbp_1 (limit 0.10, 437 kit cells)
PASS kitxor hp12t__decap_6 min_ratio=0.772 nearest=sky130_fd_sc_hd__or3_2 (limit 0.10, 437 kit cells)
PASS kitxor hp12t__fill_1 min_ratio=0.667 nearest=sky130_fd_sc_hd__fill_1 (limit 0.10, 437 kit cells)
PASS kitxor hp12t__fill_2 min_ratio=0.667 nearest=sky130_fd_sc_hd__fill_2 (limit 0.10, 437 kit cells)
PASS kitxor hp12t__fill_4 min_ratio=0.667 nearest=sky130_fd_sc_hd__fill_4 (limit 0.10, 437 kit cells)
PASS kitxor hp12t__inv_1 min_ratio=0.767 nearest=sky130_fd_sc_hd__decap_3 (limit 0.10, 437 kit cells)
PASS kitxor hp12t__s2d_1 min_ratio=0.788 nearest=sky130_fd_sc_hd__dlxbp_1 (limit 0.10, 437 kit cells)
PASS kitxor hp12t__tap_1 min_ratio=0.694 nearest=sky130_fd_sc_hd__fill_2 (limit 0.10, 437 kit cells)
PASS lib hp12t_ss_100C_1v60.lib equals the regenerated one (5833 tokens)
PASS lib hp12t_tt_025C_1v80.lib equals the regenerated one (5833 tokens)
PASS drc_klayout mix mix=0
PASS drc_magic mix mix=0
PASS phase_ss hp12t__adbuf_1 17 cycles: swing 1.599999e+00 V, low 3.817121e-02 V, residual 5.777119e-01 V, t_rise 1.068 ns, t_fall 0.576 ns
PASS phase_ss hp12t__adbuf_lvt_1 17 cycles: swing 1.599999e+00 V, low 3.769924e-02 V, residual 3.299052e-01 V, t_rise 0.212 ns, t_fall 0.154 ns
PASS phase_ss hp12t__adand2_1 17 cycles: swing 1.599914e+00 V, low 3.834746e-02 V, residual 5.748395e-01 V, t_rise 1.054 ns, t_fall 0.606 ns
PASS phase_ss hp12t__adand2_lvt_1 17 cycles: swing 1.599885e+00 V, low 3.787116e-02 V, residual 4.135975e-01 V, t_rise 0.449 ns, t_fall 0.265 ns
PASS phase_ss hp12t__ador2_1 17 cycles: swing 1.599915e+00 V, low 3.835191e-02 V, residual 5.662383e-01 V, t_rise 0.949 ns, t_fall 0.481 ns
PASS phase_ss hp12t__s2d_1 17 cycles: swing 1.600000e+00 V, low 1.936162e-02 V, residual 5.504168e-01 V, t_rise 0.839 ns, t_fall 0.392 ns
PASS phase_ss hp12t__d2s_1 holds X = model at 4 points of 17 cycles; set 0.606 ns, reset 0.861 ns
PASS phase_tt hp12t__adbuf_1 17 cycles: swing 1.800000e+00 V, low 2.193526e-02 V, residual 6.774237e-01 V, t_rise 0.893 ns, t_fall 0.505 ns
PASS phase_tt hp12t__adbuf_lvt_1 17 cycles: swing 1.800000e+00 V, low 2.185425e-02 V, residual 3.814481e-01 V, t_rise 0.110 ns, t_fall 0.099 ns
PASS phase_tt hp12t__adand2_1 17 cycles: swing 1.799925e+00 V, low 2.242389e-02 V, residual 6.793125e-01 V, t_rise 0.883 ns, t_fall 0.529 ns
PASS phase_tt hp12t__adand2_lvt_1 17 cycles: swing 1.799908e+00 V, low 2.233883e-02 V, residual 4.728553e-01 V, t_rise 0.229 ns, t_fall 0.169 ns
PASS phase_tt hp12t__ador2_1 17 cycles: swing 1.799925e+00 V, low 2.243853e-02 V, residual 6.684034e-01 V, t_rise 0.793 ns, t_fall 0.418 ns
PASS phase_tt hp12t__s2d_1 17 cycles: swing 1.800000e+00 V, low 1.146484e-02 V, residual 6.507542e-01 V, t_rise 0.700 ns, t_fall 0.335 ns
PASS phase_tt hp12t__d2s_1 holds X = model at 4 points of 17 cycles; set 0.390 ns, reset 0.543 ns
PASS pipeline four-phase s2d-adbuf-adand2/adbuf-ador2-d2s, 64 vectors
PASS lef hp12t_site
PASS sta hp12t_ss_100C_1v60.lib four-phase pipeline at T = 40 ns: worst setup slack 10.922 ns, worst hold slack 8.867 ns
PASS sta hp12t_tt_025C_1v80.lib four-phase pipeline at T = 40 ns: worst setup slack 12.246 ns, worst hold slack 8.831 ns
PASS static_ss inv_1,buf_1 match the Verilog model on 8 vectors; tpd A->Y 8.992418e-11 s, A->X 1.453034e-10 s
PASS static_ss conb_1 HI=1.580514e+00 V LO=6.227113e-03 V under 1 Mohm loads (>=95%/<=5% of 1.6 V)
PASS static_ss decap_6 C=9.81 fF (>= 3 fF)
PASS static_tt inv_1,buf_1 match the Verilog model on 8 vectors; tpd A->Y 6.057531e-11 s, A->X 1.023203e-10 s
PASS static_tt specify inv_1 A->Y 61 ps vs simulated 6.057531e-11 s (within 10%)
PASS static_tt specify buf_1 A->X 102 ps vs simulated 1.023203e-10 s (within 10%)
PASS static_tt conb_1 HI=1.783665e+00 V LO=4.136182e-03 V under 1 Mohm loads (>=95%/<=5% of 1.8 V)
PASS static_tt decap_6 C=9.92 fF (>= 3 fF)
PASS tap_continuity tap_1 ties VPB=hp12t__inv_1_0/VPB to VPWR and VNB=VSUBS to VGND
```
