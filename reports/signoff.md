# hp12t sign-off

Written by `make check` (tests/summary.sh) on 2026-12-16; suite wall time 67 s.
One line per check, as printed; counts are measured, none is typed in.

```
PASS devcount hp12t__adand2_1 X = A & B: cost 6N+2P equals hp12t__adand2_1.cdl 6N+2P, hp12t__adand2_1.lvs.spice 6N+2P, hp12t__adand2_1.pex.spice 6N+2P
PASS devcount hp12t__adand2_lvt_1 X = A & B: cost 6N+2P equals hp12t__adand2_lvt_1.cdl 6N+2P, hp12t__adand2_lvt_1.lvs.spice 6N+2P, hp12t__adand2_lvt_1.pex.spice 6N+2P
PASS devcount hp12t__adbuf_1 X = A: cost 4N+2P equals hp12t__adbuf_1.cdl 4N+2P, hp12t__adbuf_1.lvs.spice 4N+2P, hp12t__adbuf_1.pex.spice 4N+2P
PASS devcount hp12t__adbuf_lvt_1 X = A: cost 4N+2P equals hp12t__adbuf_lvt_1.cdl 4N+2P, hp12t__adbuf_lvt_1.lvs.spice 4N+2P, hp12t__adbuf_lvt_1.pex.spice 4N+2P
PASS devcount hp12t__ador2_1 X = A | B: cost 6N+2P equals hp12t__ador2_1.cdl 6N+2P, hp12t__ador2_1.lvs.spice 6N+2P, hp12t__ador2_1.pex.spice 6N+2P
PASS fault drc_spacing_cut caught by: drc_magic drc_klayout
PASS fault only_contact_removed caught by: lvs
PASS fault out_b_floats_in_hold caught by: lvs phase_bench
PASS fault lef_pin_moved caught by: lef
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
PASS drc_klayout mix mix=0
PASS drc_magic mix mix=0
PASS phase_ss hp12t__adbuf_1 17 cycles: swing 1.599999e+00 V, low 3.826973e-02 V, residual 5.775532e-01 V, t_rise 1.068 ns, t_fall 0.575 ns
PASS phase_ss hp12t__adbuf_lvt_1 17 cycles: swing 1.599998e+00 V, low 3.779544e-02 V, residual 3.265593e-01 V, t_rise 0.212 ns, t_fall 0.154 ns
PASS phase_ss hp12t__adand2_1 17 cycles: swing 1.599911e+00 V, low 3.838924e-02 V, residual 5.748704e-01 V, t_rise 1.054 ns, t_fall 0.604 ns
PASS phase_ss hp12t__adand2_lvt_1 17 cycles: swing 1.599881e+00 V, low 3.791195e-02 V, residual 4.142835e-01 V, t_rise 0.449 ns, t_fall 0.265 ns
PASS phase_ss hp12t__ador2_1 17 cycles: swing 1.599912e+00 V, low 3.839322e-02 V, residual 5.661953e-01 V, t_rise 0.949 ns, t_fall 0.480 ns
PASS phase_ss hp12t__s2d_1 17 cycles: swing 1.600000e+00 V, low 1.936162e-02 V, residual 5.504170e-01 V, t_rise 0.839 ns, t_fall 0.392 ns
PASS phase_ss hp12t__d2s_1 holds X = model at 4 points of 17 cycles; set 0.619 ns, reset 0.870 ns
PASS phase_tt hp12t__adbuf_1 17 cycles: swing 1.800000e+00 V, low 2.212517e-02 V, residual 6.773955e-01 V, t_rise 0.893 ns, t_fall 0.505 ns
PASS phase_tt hp12t__adbuf_lvt_1 17 cycles: swing 1.800000e+00 V, low 2.204594e-02 V, residual 3.806813e-01 V, t_rise 0.110 ns, t_fall 0.099 ns
PASS phase_tt hp12t__adand2_1 17 cycles: swing 1.799922e+00 V, low 2.250974e-02 V, residual 6.796136e-01 V, t_rise 0.883 ns, t_fall 0.530 ns
PASS phase_tt hp12t__adand2_lvt_1 17 cycles: swing 1.799905e+00 V, low 2.242398e-02 V, residual 4.716178e-01 V, t_rise 0.229 ns, t_fall 0.169 ns
PASS phase_tt hp12t__ador2_1 17 cycles: swing 1.799923e+00 V, low 2.252561e-02 V, residual 6.684053e-01 V, t_rise 0.793 ns, t_fall 0.419 ns
PASS phase_tt hp12t__s2d_1 17 cycles: swing 1.800000e+00 V, low 1.146484e-02 V, residual 6.507544e-01 V, t_rise 0.700 ns, t_fall 0.335 ns
PASS phase_tt hp12t__d2s_1 holds X = model at 4 points of 17 cycles; set 0.389 ns, reset 0.538 ns
PASS pipeline four-phase s2d-adbuf-adand2/adbuf-ador2-d2s, 64 vectors
PASS lef hp12t_site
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
