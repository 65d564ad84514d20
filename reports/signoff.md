# hp12t sign-off

Written by `make check` (tests/summary.sh) on 2026-12-17; suite wall time 659 s.
One line per verdict, as printed; counts are measured, none is typed in.

```
PASS drc_magic hp12t__ada211o_1 tb=0 ab=0 
PASS drc_klayout hp12t__ada211o_1 tb+ab=0 
PASS lvs hp12t__ada211o_1
PASS lef hp12t__ada211o_1
PASS pin_access hp12t__ada211o_1: all 11 signal pins have access points in R0 MY MX R180
PASS contention hp12t__ada211o_1: no path from VPWR to VGND in any gate state: hp12t__ada211o_1.cdl (1024 gate states), hp12t__ada211o_1.lvs.spice (1024 gate states)
PASS drc_magic hp12t__ada21o_1 tb=0 ab=0 
PASS drc_klayout hp12t__ada21o_1 tb+ab=0 
PASS lvs hp12t__ada21o_1
PASS lef hp12t__ada21o_1
PASS pin_access hp12t__ada21o_1: all 9 signal pins have access points in R0 MY MX R180
PASS contention hp12t__ada21o_1: no path from VPWR to VGND in any gate state: hp12t__ada21o_1.cdl (256 gate states), hp12t__ada21o_1.lvs.spice (256 gate states)
PASS drc_magic hp12t__ada22o_1 tb=0 ab=0 
PASS drc_klayout hp12t__ada22o_1 tb+ab=0 
PASS lvs hp12t__ada22o_1
PASS lef hp12t__ada22o_1
PASS pin_access hp12t__ada22o_1: all 11 signal pins have access points in R0 MY MX R180
PASS contention hp12t__ada22o_1: no path from VPWR to VGND in any gate state: hp12t__ada22o_1.cdl (1024 gate states), hp12t__ada22o_1.lvs.spice (1024 gate states)
PASS drc_magic hp12t__adand2_1 tb=0 ab=0 
PASS drc_klayout hp12t__adand2_1 tb+ab=0 
PASS lvs hp12t__adand2_1
PASS lef hp12t__adand2_1
PASS pin_access hp12t__adand2_1: all 7 signal pins have access points in R0 MY MX R180
PASS contention hp12t__adand2_1: no path from VPWR to VGND in any gate state: hp12t__adand2_1.cdl (64 gate states), hp12t__adand2_1.lvs.spice (64 gate states)
PASS drc_magic hp12t__adand2_lvt_1 tb=0 ab=0 
PASS drc_klayout hp12t__adand2_lvt_1 tb+ab=0 
PASS lvs hp12t__adand2_lvt_1
PASS lef hp12t__adand2_lvt_1
PASS pin_access hp12t__adand2_lvt_1: all 7 signal pins have access points in R0 MY MX R180
PASS contention hp12t__adand2_lvt_1: no path from VPWR to VGND in any gate state: hp12t__adand2_lvt_1.cdl (64 gate states), hp12t__adand2_lvt_1.lvs.spice (64 gate states)
PASS drc_magic hp12t__adand2_lvt_sec_1 tb=0 ab=0 
PASS drc_klayout hp12t__adand2_lvt_sec_1 tb+ab=0 
PASS lvs hp12t__adand2_lvt_sec_1
PASS lef hp12t__adand2_lvt_sec_1
PASS pin_access hp12t__adand2_lvt_sec_1: all 8 signal pins have access points in R0 MY MX R180
PASS contention hp12t__adand2_lvt_sec_1: no path from VPWR to VGND in any gate state: hp12t__adand2_lvt_sec_1.cdl (128 gate states), hp12t__adand2_lvt_sec_1.lvs.spice (128 gate states)
PASS drc_magic hp12t__adand2_sec_1 tb=0 ab=0 
PASS drc_klayout hp12t__adand2_sec_1 tb+ab=0 
PASS lvs hp12t__adand2_sec_1
PASS lef hp12t__adand2_sec_1
PASS pin_access hp12t__adand2_sec_1: all 8 signal pins have access points in R0 MY MX R180
PASS contention hp12t__adand2_sec_1: no path from VPWR to VGND in any gate state: hp12t__adand2_sec_1.cdl (128 gate states), hp12t__adand2_sec_1.lvs.spice (128 gate states)
PASS drc_magic hp12t__adand3_1 tb=0 ab=0 
PASS drc_klayout hp12t__adand3_1 tb+ab=0 
PASS lvs hp12t__adand3_1
PASS lef hp12t__adand3_1
PASS pin_access hp12t__adand3_1: all 9 signal pins have access points in R0 MY MX R180
PASS contention hp12t__adand3_1: no path from VPWR to VGND in any gate state: hp12t__adand3_1.cdl (256 gate states), hp12t__adand3_1.lvs.spice (256 gate states)
PASS drc_magic hp12t__adbuf_1 tb=0 ab=0 
PASS drc_klayout hp12t__adbuf_1 tb+ab=0 
PASS lvs hp12t__adbuf_1
PASS lef hp12t__adbuf_1
PASS pin_access hp12t__adbuf_1: all 5 signal pins have access points in R0 MY MX R180
PASS contention hp12t__adbuf_1: no path from VPWR to VGND in any gate state: hp12t__adbuf_1.cdl (16 gate states), hp12t__adbuf_1.lvs.spice (16 gate states)
PASS drc_magic hp12t__adbuf_2 tb=0 ab=0 
PASS drc_klayout hp12t__adbuf_2 tb+ab=0 
PASS lvs hp12t__adbuf_2
PASS lef hp12t__adbuf_2
PASS pin_access hp12t__adbuf_2: all 5 signal pins have access points in R0 MY MX R180
PASS contention hp12t__adbuf_2: no path from VPWR to VGND in any gate state: hp12t__adbuf_2.cdl (16 gate states), hp12t__adbuf_2.lvs.spice (16 gate states)
PASS drc_magic hp12t__adbuf_4 tb=0 ab=0 
PASS drc_klayout hp12t__adbuf_4 tb+ab=0 
PASS lvs hp12t__adbuf_4
PASS lef hp12t__adbuf_4
PASS pin_access hp12t__adbuf_4: all 5 signal pins have access points in R0 MY MX R180
PASS contention hp12t__adbuf_4: no path from VPWR to VGND in any gate state: hp12t__adbuf_4.cdl (16 gate states), hp12t__adbuf_4.lvs.spice (16 gate states)
PASS drc_magic hp12t__adbuf_lvt_1 tb=0 ab=0 
PASS drc_klayout hp12t__adbuf_lvt_1 tb+ab=0 
PASS lvs hp12t__adbuf_lvt_1
PASS lef hp12t__adbuf_lvt_1
PASS pin_access hp12t__adbuf_lvt_1: all 5 signal pins have access points in R0 MY MX R180
PASS contention hp12t__adbuf_lvt_1: no path from VPWR to VGND in any gate state: hp12t__adbuf_lvt_1.cdl (16 gate states), hp12t__adbuf_lvt_1.lvs.spice (16 gate states)
PASS drc_magic hp12t__adbuf_lvt_sec_1 tb=0 ab=0 
PASS drc_klayout hp12t__adbuf_lvt_sec_1 tb+ab=0 
PASS lvs hp12t__adbuf_lvt_sec_1
PASS lef hp12t__adbuf_lvt_sec_1
PASS pin_access hp12t__adbuf_lvt_sec_1: all 6 signal pins have access points in R0 MY MX R180
PASS contention hp12t__adbuf_lvt_sec_1: no path from VPWR to VGND in any gate state: hp12t__adbuf_lvt_sec_1.cdl (32 gate states), hp12t__adbuf_lvt_sec_1.lvs.spice (32 gate states)
PASS drc_magic hp12t__adbuf_sec_1 tb=0 ab=0 
PASS drc_klayout hp12t__adbuf_sec_1 tb+ab=0 
PASS lvs hp12t__adbuf_sec_1
PASS lef hp12t__adbuf_sec_1
PASS pin_access hp12t__adbuf_sec_1: all 6 signal pins have access points in R0 MY MX R180
PASS contention hp12t__adbuf_sec_1: no path from VPWR to VGND in any gate state: hp12t__adbuf_sec_1.cdl (32 gate states), hp12t__adbuf_sec_1.lvs.spice (32 gate states)
PASS drc_magic hp12t__adbuf_sec_2 tb=0 ab=0 
PASS drc_klayout hp12t__adbuf_sec_2 tb+ab=0 
PASS lvs hp12t__adbuf_sec_2
PASS lef hp12t__adbuf_sec_2
PASS pin_access hp12t__adbuf_sec_2: all 6 signal pins have access points in R0 MY MX R180
PASS contention hp12t__adbuf_sec_2: no path from VPWR to VGND in any gate state: hp12t__adbuf_sec_2.cdl (32 gate states), hp12t__adbuf_sec_2.lvs.spice (32 gate states)
PASS drc_magic hp12t__ado21a_1 tb=0 ab=0 
PASS drc_klayout hp12t__ado21a_1 tb+ab=0 
PASS lvs hp12t__ado21a_1
PASS lef hp12t__ado21a_1
PASS pin_access hp12t__ado21a_1: all 9 signal pins have access points in R0 MY MX R180
PASS contention hp12t__ado21a_1: no path from VPWR to VGND in any gate state: hp12t__ado21a_1.cdl (256 gate states), hp12t__ado21a_1.lvs.spice (256 gate states)
PASS drc_magic hp12t__ado22a_1 tb=0 ab=0 
PASS drc_klayout hp12t__ado22a_1 tb+ab=0 
PASS lvs hp12t__ado22a_1
PASS lef hp12t__ado22a_1
PASS pin_access hp12t__ado22a_1: all 11 signal pins have access points in R0 MY MX R180
PASS contention hp12t__ado22a_1: no path from VPWR to VGND in any gate state: hp12t__ado22a_1.cdl (1024 gate states), hp12t__ado22a_1.lvs.spice (1024 gate states)
PASS drc_magic hp12t__ador2_1 tb=0 ab=0 
PASS drc_klayout hp12t__ador2_1 tb+ab=0 
PASS lvs hp12t__ador2_1
PASS lef hp12t__ador2_1
PASS pin_access hp12t__ador2_1: all 7 signal pins have access points in R0 MY MX R180
PASS contention hp12t__ador2_1: no path from VPWR to VGND in any gate state: hp12t__ador2_1.cdl (64 gate states), hp12t__ador2_1.lvs.spice (64 gate states)
PASS drc_magic hp12t__ador2_sec_1 tb=0 ab=0 
PASS drc_klayout hp12t__ador2_sec_1 tb+ab=0 
PASS lvs hp12t__ador2_sec_1
PASS lef hp12t__ador2_sec_1
PASS pin_access hp12t__ador2_sec_1: all 8 signal pins have access points in R0 MY MX R180
PASS contention hp12t__ador2_sec_1: no path from VPWR to VGND in any gate state: hp12t__ador2_sec_1.cdl (128 gate states), hp12t__ador2_sec_1.lvs.spice (128 gate states)
PASS drc_magic hp12t__ador3_1 tb=0 ab=0 
PASS drc_klayout hp12t__ador3_1 tb+ab=0 
PASS lvs hp12t__ador3_1
PASS lef hp12t__ador3_1
PASS pin_access hp12t__ador3_1: all 9 signal pins have access points in R0 MY MX R180
PASS contention hp12t__ador3_1: no path from VPWR to VGND in any gate state: hp12t__ador3_1.cdl (256 gate states), hp12t__ador3_1.lvs.spice (256 gate states)
PASS drc_magic hp12t__adxor2_1 tb=0 ab=0 
PASS drc_klayout hp12t__adxor2_1 tb+ab=0 
PASS lvs hp12t__adxor2_1
PASS lef hp12t__adxor2_1
PASS pin_access hp12t__adxor2_1: all 7 signal pins have access points in R0 MY MX R180
PASS contention hp12t__adxor2_1: no path from VPWR to VGND in any gate state: hp12t__adxor2_1.cdl (64 gate states), hp12t__adxor2_1.lvs.spice (64 gate states)
PASS drc_magic hp12t__buf_1 tb=0 ab=0 
PASS drc_klayout hp12t__buf_1 tb+ab=0 
PASS lvs hp12t__buf_1
PASS lef hp12t__buf_1
PASS pin_access hp12t__buf_1: all 2 signal pins have access points in R0 MY MX R180
PASS contention hp12t__buf_1: no path from VPWR to VGND in any gate state: hp12t__buf_1.cdl (4 gate states), hp12t__buf_1.lvs.spice (4 gate states)
PASS drc_magic hp12t__buf_2 tb=0 ab=0 
PASS drc_klayout hp12t__buf_2 tb+ab=0 
PASS lvs hp12t__buf_2
PASS lef hp12t__buf_2
PASS pin_access hp12t__buf_2: all 2 signal pins have access points in R0 MY MX R180
PASS contention hp12t__buf_2: no path from VPWR to VGND in any gate state: hp12t__buf_2.cdl (4 gate states), hp12t__buf_2.lvs.spice (4 gate states)
PASS drc_magic hp12t__buf_4 tb=0 ab=0 
PASS drc_klayout hp12t__buf_4 tb+ab=0 
PASS lvs hp12t__buf_4
PASS lef hp12t__buf_4
PASS pin_access hp12t__buf_4: all 2 signal pins have access points in R0 MY MX R180
PASS contention hp12t__buf_4: no path from VPWR to VGND in any gate state: hp12t__buf_4.cdl (4 gate states), hp12t__buf_4.lvs.spice (4 gate states)
PASS drc_magic hp12t__conb_1 tb=0 ab=0 
PASS drc_klayout hp12t__conb_1 tb+ab=0 
PASS lvs hp12t__conb_1
PASS lef hp12t__conb_1
PASS pin_access hp12t__conb_1: all 2 signal pins have access points in R0 MY MX R180
PASS contention hp12t__conb_1: no path from VPWR to VGND in any gate state: hp12t__conb_1.cdl (1 gate states), hp12t__conb_1.lvs.spice (1 gate states)
PASS drc_magic hp12t__d2s_1 tb=0 ab=0 
PASS drc_klayout hp12t__d2s_1 tb+ab=0 
PASS lvs hp12t__d2s_1
PASS lef hp12t__d2s_1
PASS pin_access hp12t__d2s_1: all 3 signal pins have access points in R0 MY MX R180
PASS contention hp12t__d2s_1: no path from VPWR to VGND in any gate state: hp12t__d2s_1.cdl (16 gate states), hp12t__d2s_1.lvs.spice (16 gate states)
PASS drc_magic hp12t__decap_6 tb=0 ab=0 
PASS drc_klayout hp12t__decap_6 tb+ab=0 
PASS lvs hp12t__decap_6
PASS lef hp12t__decap_6
PASS pin_access hp12t__decap_6: all 0 signal pins have access points in R0 MY MX R180
PASS contention hp12t__decap_6: no path from VPWR to VGND in any gate state: hp12t__decap_6.cdl (4 gate states), hp12t__decap_6.lvs.spice (4 gate states)
PASS drc_magic hp12t__fill_1 tb=0 ab=0 
PASS drc_klayout hp12t__fill_1 tb+ab=0 
PASS lvs hp12t__fill_1 (no devices; ports VGND VNB VPB VPWR)
PASS lef hp12t__fill_1
PASS pin_access hp12t__fill_1: all 0 signal pins have access points in R0 MY MX R180
PASS contention hp12t__fill_1: no path from VPWR to VGND in any gate state: hp12t__fill_1.cdl (1 gate states), hp12t__fill_1.lvs.spice (1 gate states)
PASS drc_magic hp12t__fill_2 tb=0 ab=0 
PASS drc_klayout hp12t__fill_2 tb+ab=0 
PASS lvs hp12t__fill_2 (no devices; ports VGND VNB VPB VPWR)
PASS lef hp12t__fill_2
PASS pin_access hp12t__fill_2: all 0 signal pins have access points in R0 MY MX R180
PASS contention hp12t__fill_2: no path from VPWR to VGND in any gate state: hp12t__fill_2.cdl (1 gate states), hp12t__fill_2.lvs.spice (1 gate states)
PASS drc_magic hp12t__fill_4 tb=0 ab=0 
PASS drc_klayout hp12t__fill_4 tb+ab=0 
PASS lvs hp12t__fill_4 (no devices; ports VGND VNB VPB VPWR)
PASS lef hp12t__fill_4
PASS pin_access hp12t__fill_4: all 0 signal pins have access points in R0 MY MX R180
PASS contention hp12t__fill_4: no path from VPWR to VGND in any gate state: hp12t__fill_4.cdl (1 gate states), hp12t__fill_4.lvs.spice (1 gate states)
PASS drc_magic hp12t__inv_1 tb=0 ab=0 
PASS drc_klayout hp12t__inv_1 tb+ab=0 
PASS lvs hp12t__inv_1
PASS lef hp12t__inv_1
PASS pin_access hp12t__inv_1: all 2 signal pins have access points in R0 MY MX R180
PASS contention hp12t__inv_1: no path from VPWR to VGND in any gate state: hp12t__inv_1.cdl (2 gate states), hp12t__inv_1.lvs.spice (2 gate states)
PASS drc_magic hp12t__inv_2 tb=0 ab=0 
PASS drc_klayout hp12t__inv_2 tb+ab=0 
PASS lvs hp12t__inv_2
PASS lef hp12t__inv_2
PASS pin_access hp12t__inv_2: all 2 signal pins have access points in R0 MY MX R180
PASS contention hp12t__inv_2: no path from VPWR to VGND in any gate state: hp12t__inv_2.cdl (2 gate states), hp12t__inv_2.lvs.spice (2 gate states)
PASS drc_magic hp12t__inv_4 tb=0 ab=0 
PASS drc_klayout hp12t__inv_4 tb+ab=0 
PASS lvs hp12t__inv_4
PASS lef hp12t__inv_4
PASS pin_access hp12t__inv_4: all 2 signal pins have access points in R0 MY MX R180
PASS contention hp12t__inv_4: no path from VPWR to VGND in any gate state: hp12t__inv_4.cdl (2 gate states), hp12t__inv_4.lvs.spice (2 gate states)
PASS drc_magic hp12t__s2d_1 tb=0 ab=0 
PASS drc_klayout hp12t__s2d_1 tb+ab=0 
PASS lvs hp12t__s2d_1
PASS lef hp12t__s2d_1
PASS pin_access hp12t__s2d_1: all 4 signal pins have access points in R0 MY MX R180
PASS contention hp12t__s2d_1: no path from VPWR to VGND in any gate state: hp12t__s2d_1.cdl (16 gate states), hp12t__s2d_1.lvs.spice (16 gate states)
PASS drc_magic hp12t__tap_1 tb=0 ab=0 
PASS drc_klayout hp12t__tap_1 tb+ab=0 
PASS lvs hp12t__tap_1 (no devices; ports VGND VPWR)
PASS lef hp12t__tap_1
PASS pin_access hp12t__tap_1: all 0 signal pins have access points in R0 MY MX R180
PASS contention hp12t__tap_1: no path from VPWR to VGND in any gate state: hp12t__tap_1.cdl (1 gate states), hp12t__tap_1.lvs.spice (1 gate states)
PASS kitxor hp12t__ada211o_1 min_ratio=0.789 nearest=sky130_fd_sc_hd__sdfstp_4 (limit 0.10, 437 kit cells)
PASS kitxor hp12t__ada21o_1 min_ratio=0.792 nearest=sky130_fd_sc_hd__edfxtp_1 (limit 0.10, 437 kit cells)
PASS kitxor hp12t__ada22o_1 min_ratio=0.792 nearest=sky130_fd_sc_hd__sdfstp_4 (limit 0.10, 437 kit cells)
PASS kitxor hp12t__adand2_1 min_ratio=0.794 nearest=sky130_fd_sc_hd__mux4_2 (limit 0.10, 437 kit cells)
PASS kitxor hp12t__adand2_lvt_1 min_ratio=0.796 nearest=sky130_fd_sc_hd__mux4_2 (limit 0.10, 437 kit cells)
PASS kitxor hp12t__adand2_lvt_sec_1 min_ratio=0.739 nearest=sky130_fd_sc_hd__sdfstp_4 (limit 0.10, 437 kit cells)
PASS kitxor hp12t__adand2_sec_1 min_ratio=0.738 nearest=sky130_fd_sc_hd__sdfstp_4 (limit 0.10, 437 kit cells)
PASS kitxor hp12t__adand3_1 min_ratio=0.789 nearest=sky130_fd_sc_hd__edfxtp_1 (limit 0.10, 437 kit cells)
PASS kitxor hp12t__adbuf_1 min_ratio=0.788 nearest=sky130_fd_sc_hd__dlxtp_1 (limit 0.10, 437 kit cells)
PASS kitxor hp12t__adbuf_2 min_ratio=0.775 nearest=sky130_fd_sc_hd__a2111o_2 (limit 0.10, 437 kit cells)
PASS kitxor hp12t__adbuf_4 min_ratio=0.744 nearest=sky130_fd_sc_hd__edfxtp_1 (limit 0.10, 437 kit cells)
PASS kitxor hp12t__adbuf_lvt_1 min_ratio=0.790 nearest=sky130_fd_sc_hd__dlxtp_1 (limit 0.10, 437 kit cells)
PASS kitxor hp12t__adbuf_lvt_sec_1 min_ratio=0.783 nearest=sky130_fd_sc_hd__dfrtp_1 (limit 0.10, 437 kit cells)
PASS kitxor hp12t__adbuf_sec_1 min_ratio=0.781 nearest=sky130_fd_sc_hd__dfrtp_1 (limit 0.10, 437 kit cells)
PASS kitxor hp12t__adbuf_sec_2 min_ratio=0.760 nearest=sky130_fd_sc_hd__xnor3_1 (limit 0.10, 437 kit cells)
PASS kitxor hp12t__ado21a_1 min_ratio=0.782 nearest=sky130_fd_sc_hd__edfxtp_1 (limit 0.10, 437 kit cells)
PASS kitxor hp12t__ado22a_1 min_ratio=0.792 nearest=sky130_fd_sc_hd__sedfxtp_2 (limit 0.10, 437 kit cells)
PASS kitxor hp12t__ador2_1 min_ratio=0.789 nearest=sky130_fd_sc_hd__mux4_2 (limit 0.10, 437 kit cells)
PASS kitxor hp12t__ador2_sec_1 min_ratio=0.737 nearest=sky130_fd_sc_hd__sdfstp_4 (limit 0.10, 437 kit cells)
PASS kitxor hp12t__ador3_1 min_ratio=0.780 nearest=sky130_fd_sc_hd__edfxtp_1 (limit 0.10, 437 kit cells)
PASS kitxor hp12t__adxor2_1 min_ratio=0.754 nearest=sky130_fd_sc_hd__sdfstp_4 (limit 0.10, 437 kit cells)
PASS kitxor hp12t__buf_1 min_ratio=0.783 nearest=sky130_fd_sc_hd__decap_6 (limit 0.10, 437 kit cells)
PASS kitxor hp12t__buf_2 min_ratio=0.793 nearest=sky130_fd_sc_hd__a2111o_1 (limit 0.10, 437 kit cells)
PASS kitxor hp12t__buf_4 min_ratio=0.797 nearest=sky130_fd_sc_hd__dlxbp_1 (limit 0.10, 437 kit cells)
PASS kitxor hp12t__conb_1 min_ratio=0.787 nearest=sky130_fd_sc_hd__lpflow_bleeder_1 (limit 0.10, 437 kit cells)
PASS kitxor hp12t__d2s_1 min_ratio=0.789 nearest=sky130_fd_sc_hd__dlxbn_1 (limit 0.10, 437 kit cells)
PASS kitxor hp12t__decap_6 min_ratio=0.772 nearest=sky130_fd_sc_hd__or3_2 (limit 0.10, 437 kit cells)
PASS kitxor hp12t__fill_1 min_ratio=0.667 nearest=sky130_fd_sc_hd__fill_1 (limit 0.10, 437 kit cells)
PASS kitxor hp12t__fill_2 min_ratio=0.667 nearest=sky130_fd_sc_hd__fill_2 (limit 0.10, 437 kit cells)
PASS kitxor hp12t__fill_4 min_ratio=0.667 nearest=sky130_fd_sc_hd__fill_4 (limit 0.10, 437 kit cells)
PASS kitxor hp12t__inv_1 min_ratio=0.767 nearest=sky130_fd_sc_hd__decap_3 (limit 0.10, 437 kit cells)
PASS kitxor hp12t__inv_2 min_ratio=0.782 nearest=sky130_fd_sc_hd__lpflow_decapkapwr_6 (limit 0.10, 437 kit cells)
PASS kitxor hp12t__inv_4 min_ratio=0.792 nearest=sky130_fd_sc_hd__lpflow_decapkapwr_12 (limit 0.10, 437 kit cells)
PASS kitxor hp12t__s2d_1 min_ratio=0.790 nearest=sky130_fd_sc_hd__dlxbp_1 (limit 0.10, 437 kit cells)
PASS kitxor hp12t__tap_1 min_ratio=0.694 nearest=sky130_fd_sc_hd__fill_2 (limit 0.10, 437 kit cells)
PASS mi_known bench/mi.py: two Gaussians at d/s = 0, 2, 40 give 0, 0.4859, 1 bit; d/s = 0.5..5 equal a direct integration within 1e-4 bit; 4 codes with 2 alike give 1.5 bits
PASS badinput make_kit: exit 2, one line: Makefile:30: *** no kit 'nokit' under PDK_ROOT=/opt/pdk.  Stop.
PASS badinput make_corner: exit 2, one line: Makefile:38: *** no such corner: nokit (known: tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95).  Stop.
PASS badinput make_cell: exit 2, one line: Makefile:37: *** no such cell: nokit (no cells/nokit.tcl).  Stop.
PASS badinput phase_kit: exit 2, one line: ERROR phase.sh: no kit 'nokit' under PDK_ROOT=/opt/pdk
PASS badinput phase_corner: exit 2, one line: ERROR phase.sh: no models for corner 'nokit' (known: tt ss ff sf fs)
PASS badinput static_kit: exit 2, one line: ERROR static.sh: no kit 'nokit' under PDK_ROOT=/opt/pdk
PASS badinput static_corner: exit 2, one line: ERROR static.sh: no models for corner 'nokit' (known: tt ss)
PASS badinput arc_kit: exit 2, one line: ERROR arc.sh: no kit 'nokit' under PDK_ROOT=/opt/pdk
PASS badinput arc_corner: exit 2, one line: ERROR arc.sh: no models for corner 'nokit' (known: tt ss ff)
PASS badinput char_kit: exit 2, one line: ERROR char.tcl: no kit 'nokit' under PDK_ROOT=/opt/pdk
PASS badinput char_corner: exit 2, one line: ERROR char.tcl: no models for corner 'nokit' (known: tt ss ff)
PASS badinput sbox_spice_kit: exit 2, one line: ERROR sbox_spice.sh: no kit 'nokit' under PDK_ROOT=/opt/pdk
PASS badinput sbox_spice_corner: exit 2, one line: ERROR sbox_spice.sh: no models for corner 'nokit' (known: tt ss)
PASS block_route ci_block: utilisation 73.5% (>= 65%), 0 route violations, 0 antenna violations
PASS block_sta ci_block: PC0..PC3 and DC0..DC3 at T = 40 ns, worst setup slack 10.732 ns on 97 endpoints, worst hold slack 9.059 ns on 97
PASS block_drc_magic ci_block: 0 errors
PASS block_drc_klayout ci_block: 0 errors
PASS block_lvs ci_block: top and 31 cell classes match uniquely
PASS block_route present_sbox: utilisation 73.1% (>= 65%), 0 route violations, 0 antenna violations
PASS block_sta present_sbox: PC0..PC3 at T = 40 ns, worst setup slack 12.096 ns on 170 endpoints, worst hold slack 8.880 ns on 170
PASS block_drc_magic present_sbox: 0 errors
PASS block_drc_klayout present_sbox: 0 errors
PASS block_lvs present_sbox: top and 8 cell classes match uniquely
PASS block_route present_sbox_sec: utilisation 73.2% (>= 65%), 0 route violations, 0 antenna violations
PASS block_sta present_sbox_sec: PC0..PC3 and DC0..DC3 at T = 40 ns, worst setup slack 12.017 ns on 170 endpoints, worst hold slack 8.923 ns on 170
PASS block_drc_magic present_sbox_sec: 0 errors
PASS block_drc_klayout present_sbox_sec: 0 errors
PASS block_lvs present_sbox_sec: top and 8 cell classes match uniquely
PASS arc_tt hp12t__adbuf_1 PC->X cell_rise: simulated 0.7697 ns, table 0.7735 ns (hp12t_tt_025C_1v80.lib)
PASS arc_tt hp12t__adbuf_lvt_1 PC->X cell_rise: simulated 0.3381 ns, table 0.3387 ns (hp12t_tt_025C_1v80.lib)
PASS arc_tt hp12t__adbuf_2 PC->X cell_rise: simulated 0.6815 ns, table 0.6842 ns (hp12t_tt_025C_1v80.lib)
PASS arc_tt hp12t__adbuf_4 PC->X cell_rise: simulated 0.6083 ns, table 0.6124 ns (hp12t_tt_025C_1v80.lib)
PASS arc_tt hp12t__adand2_1 PC->X cell_rise: simulated 0.8175 ns, table 0.8216 ns (hp12t_tt_025C_1v80.lib)
PASS arc_tt hp12t__adand2_lvt_1 PC->X cell_rise: simulated 0.3843 ns, table 0.3848 ns (hp12t_tt_025C_1v80.lib)
PASS arc_tt hp12t__ador2_1 PC->X cell_rise: simulated 0.7878 ns, table 0.7918 ns (hp12t_tt_025C_1v80.lib)
PASS arc_tt hp12t__adand3_1 PC->X cell_rise: simulated 0.8784 ns, table 0.8842 ns (hp12t_tt_025C_1v80.lib)
PASS arc_tt hp12t__ador3_1 PC->X cell_rise: simulated 0.808 ns, table 0.8122 ns (hp12t_tt_025C_1v80.lib)
PASS arc_tt hp12t__ada21o_1 PC->X cell_rise: simulated 0.79 ns, table 0.7934 ns (hp12t_tt_025C_1v80.lib)
PASS arc_tt hp12t__ado21a_1 PC->X cell_rise: simulated 0.8151 ns, table 0.8185 ns (hp12t_tt_025C_1v80.lib)
PASS arc_tt hp12t__ada22o_1 PC->X cell_rise: simulated 0.7972 ns, table 0.8005 ns (hp12t_tt_025C_1v80.lib)
PASS arc_tt hp12t__ado22a_1 PC->X cell_rise: simulated 0.8121 ns, table 0.8154 ns (hp12t_tt_025C_1v80.lib)
PASS arc_tt hp12t__ada211o_1 PC->X cell_rise: simulated 0.7955 ns, table 0.7989 ns (hp12t_tt_025C_1v80.lib)
PASS arc_tt hp12t__adxor2_1 PC->X cell_rise: simulated 0.8849 ns, table 0.891 ns (hp12t_tt_025C_1v80.lib)
PASS arc_tt hp12t__adbuf_sec_1 PC->X cell_rise: simulated 0.7846 ns, table 0.7846 ns (hp12t_tt_025C_1v80.lib)
PASS arc_tt hp12t__adand2_sec_1 PC->X cell_rise: simulated 0.8919 ns, table 0.908 ns (hp12t_tt_025C_1v80.lib)
PASS arc_tt hp12t__ador2_sec_1 PC->X cell_rise: simulated 0.8611 ns, table 0.871 ns (hp12t_tt_025C_1v80.lib)
PASS arc_tt hp12t__adbuf_lvt_sec_1 PC->X cell_rise: simulated 0.3475 ns, table 0.3475 ns (hp12t_tt_025C_1v80.lib)
PASS arc_tt hp12t__adand2_lvt_sec_1 PC->X cell_rise: simulated 0.4592 ns, table 0.4753 ns (hp12t_tt_025C_1v80.lib)
PASS arc_tt hp12t__adbuf_sec_2 PC->X cell_rise: simulated 0.6983 ns, table 0.6983 ns (hp12t_tt_025C_1v80.lib)
PASS arc_tt hp12t__s2d_1 PC->X cell_rise: simulated 0.7972 ns, table 0.776 ns (hp12t_tt_025C_1v80.lib)
PASS arc_tt hp12t__inv_1 A->Y cell_fall: simulated 0.08924 ns, table 0.08926 ns (hp12t_tt_025C_1v80.lib)
PASS arc_tt hp12t__inv_2 A->Y cell_fall: simulated 0.07062 ns, table 0.07063 ns (hp12t_tt_025C_1v80.lib)
PASS arc_tt hp12t__inv_4 A->Y cell_fall: simulated 0.05874 ns, table 0.05875 ns (hp12t_tt_025C_1v80.lib)
PASS arc_tt hp12t__buf_1 A->X cell_rise: simulated 0.1277 ns, table 0.1277 ns (hp12t_tt_025C_1v80.lib)
PASS arc_tt hp12t__buf_2 A->X cell_rise: simulated 0.137 ns, table 0.137 ns (hp12t_tt_025C_1v80.lib)
PASS arc_tt hp12t__buf_4 A->X cell_rise: simulated 0.1649 ns, table 0.1649 ns (hp12t_tt_025C_1v80.lib)
PASS arc_tt hp12t__d2s_1 A_N->X cell_fall: simulated 0.7319 ns, table 0.7746 ns (hp12t_tt_025C_1v80.lib)
PASS arc_ss hp12t__adbuf_1 PC->X cell_rise: simulated 0.9221 ns, table 0.9279 ns (hp12t_ss_100C_1v60.lib)
PASS arc_ss hp12t__adbuf_lvt_1 PC->X cell_rise: simulated 0.576 ns, table 0.5756 ns (hp12t_ss_100C_1v60.lib)
PASS arc_ss hp12t__adbuf_2 PC->X cell_rise: simulated 0.8074 ns, table 0.8128 ns (hp12t_ss_100C_1v60.lib)
PASS arc_ss hp12t__adbuf_4 PC->X cell_rise: simulated 0.721 ns, table 0.7304 ns (hp12t_ss_100C_1v60.lib)
PASS arc_ss hp12t__adand2_1 PC->X cell_rise: simulated 0.9918 ns, table 0.9984 ns (hp12t_ss_100C_1v60.lib)
PASS arc_ss hp12t__adand2_lvt_1 PC->X cell_rise: simulated 0.6539 ns, table 0.6514 ns (hp12t_ss_100C_1v60.lib)
PASS arc_ss hp12t__ador2_1 PC->X cell_rise: simulated 0.9398 ns, table 0.9459 ns (hp12t_ss_100C_1v60.lib)
PASS arc_ss hp12t__adand3_1 PC->X cell_rise: simulated 1.083 ns, table 1.093 ns (hp12t_ss_100C_1v60.lib)
PASS arc_ss hp12t__ador3_1 PC->X cell_rise: simulated 0.9619 ns, table 0.9686 ns (hp12t_ss_100C_1v60.lib)
PASS arc_ss hp12t__ada21o_1 PC->X cell_rise: simulated 0.9441 ns, table 0.9491 ns (hp12t_ss_100C_1v60.lib)
PASS arc_ss hp12t__ado21a_1 PC->X cell_rise: simulated 0.981 ns, table 0.9867 ns (hp12t_ss_100C_1v60.lib)
PASS arc_ss hp12t__ada22o_1 PC->X cell_rise: simulated 0.9551 ns, table 0.9599 ns (hp12t_ss_100C_1v60.lib)
PASS arc_ss hp12t__ado22a_1 PC->X cell_rise: simulated 0.9726 ns, table 0.9777 ns (hp12t_ss_100C_1v60.lib)
PASS arc_ss hp12t__ada211o_1 PC->X cell_rise: simulated 0.948 ns, table 0.9529 ns (hp12t_ss_100C_1v60.lib)
PASS arc_ss hp12t__adxor2_1 PC->X cell_rise: simulated 1.063 ns, table 1.073 ns (hp12t_ss_100C_1v60.lib)
PASS arc_ss hp12t__adbuf_sec_1 PC->X cell_rise: simulated 0.9351 ns, table 0.9351 ns (hp12t_ss_100C_1v60.lib)
PASS arc_ss hp12t__adand2_sec_1 PC->X cell_rise: simulated 1.067 ns, table 1.092 ns (hp12t_ss_100C_1v60.lib)
PASS arc_ss hp12t__ador2_sec_1 PC->X cell_rise: simulated 1.02 ns, table 1.034 ns (hp12t_ss_100C_1v60.lib)
PASS arc_ss hp12t__adbuf_lvt_sec_1 PC->X cell_rise: simulated 0.5749 ns, table 0.5749 ns (hp12t_ss_100C_1v60.lib)
PASS arc_ss hp12t__adand2_lvt_sec_1 PC->X cell_rise: simulated 0.7233 ns, table 0.7489 ns (hp12t_ss_100C_1v60.lib)
PASS arc_ss hp12t__adbuf_sec_2 PC->X cell_rise: simulated 0.8276 ns, table 0.8276 ns (hp12t_ss_100C_1v60.lib)
PASS arc_ss hp12t__s2d_1 PC->X cell_rise: simulated 0.9583 ns, table 0.9341 ns (hp12t_ss_100C_1v60.lib)
PASS arc_ss hp12t__inv_1 A->Y cell_fall: simulated 0.1288 ns, table 0.1288 ns (hp12t_ss_100C_1v60.lib)
PASS arc_ss hp12t__inv_2 A->Y cell_fall: simulated 0.1071 ns, table 0.1071 ns (hp12t_ss_100C_1v60.lib)
PASS arc_ss hp12t__inv_4 A->Y cell_fall: simulated 0.0932 ns, table 0.09321 ns (hp12t_ss_100C_1v60.lib)
PASS arc_ss hp12t__buf_1 A->X cell_rise: simulated 0.1827 ns, table 0.1827 ns (hp12t_ss_100C_1v60.lib)
PASS arc_ss hp12t__buf_2 A->X cell_rise: simulated 0.1944 ns, table 0.1944 ns (hp12t_ss_100C_1v60.lib)
PASS arc_ss hp12t__buf_4 A->X cell_rise: simulated 0.2371 ns, table 0.2371 ns (hp12t_ss_100C_1v60.lib)
PASS arc_ss hp12t__d2s_1 A_N->X cell_fall: simulated 1.191 ns, table 1.248 ns (hp12t_ss_100C_1v60.lib)
PASS arc_ff hp12t__adbuf_1 PC->X cell_rise: simulated 0.6442 ns, table 0.6462 ns (hp12t_ff_n40C_1v95.lib)
PASS arc_ff hp12t__adbuf_lvt_1 PC->X cell_rise: simulated 0.1724 ns, table 0.1725 ns (hp12t_ff_n40C_1v95.lib)
PASS arc_ff hp12t__adbuf_2 PC->X cell_rise: simulated 0.5728 ns, table 0.5741 ns (hp12t_ff_n40C_1v95.lib)
PASS arc_ff hp12t__adbuf_4 PC->X cell_rise: simulated 0.5083 ns, table 0.51 ns (hp12t_ff_n40C_1v95.lib)
PASS arc_ff hp12t__adand2_1 PC->X cell_rise: simulated 0.6806 ns, table 0.6825 ns (hp12t_ff_n40C_1v95.lib)
PASS arc_ff hp12t__adand2_lvt_1 PC->X cell_rise: simulated 0.1989 ns, table 0.199 ns (hp12t_ff_n40C_1v95.lib)
PASS arc_ff hp12t__ador2_1 PC->X cell_rise: simulated 0.6611 ns, table 0.6632 ns (hp12t_ff_n40C_1v95.lib)
PASS arc_ff hp12t__adand3_1 PC->X cell_rise: simulated 0.7268 ns, table 0.7294 ns (hp12t_ff_n40C_1v95.lib)
PASS arc_ff hp12t__ador3_1 PC->X cell_rise: simulated 0.6792 ns, table 0.6813 ns (hp12t_ff_n40C_1v95.lib)
PASS arc_ff hp12t__ada21o_1 PC->X cell_rise: simulated 0.6621 ns, table 0.6639 ns (hp12t_ff_n40C_1v95.lib)
PASS arc_ff hp12t__ado21a_1 PC->X cell_rise: simulated 0.6816 ns, table 0.6831 ns (hp12t_ff_n40C_1v95.lib)
PASS arc_ff hp12t__ada22o_1 PC->X cell_rise: simulated 0.6677 ns, table 0.6694 ns (hp12t_ff_n40C_1v95.lib)
PASS arc_ff hp12t__ado22a_1 PC->X cell_rise: simulated 0.6807 ns, table 0.6824 ns (hp12t_ff_n40C_1v95.lib)
PASS arc_ff hp12t__ada211o_1 PC->X cell_rise: simulated 0.668 ns, table 0.6697 ns (hp12t_ff_n40C_1v95.lib)
PASS arc_ff hp12t__adxor2_1 PC->X cell_rise: simulated 0.7467 ns, table 0.7485 ns (hp12t_ff_n40C_1v95.lib)
PASS arc_ff hp12t__adbuf_sec_1 PC->X cell_rise: simulated 0.6588 ns, table 0.6588 ns (hp12t_ff_n40C_1v95.lib)
PASS arc_ff hp12t__adand2_sec_1 PC->X cell_rise: simulated 0.7498 ns, table 0.7608 ns (hp12t_ff_n40C_1v95.lib)
PASS arc_ff hp12t__ador2_sec_1 PC->X cell_rise: simulated 0.7274 ns, table 0.7344 ns (hp12t_ff_n40C_1v95.lib)
PASS arc_ff hp12t__adbuf_lvt_sec_1 PC->X cell_rise: simulated 0.1818 ns, table 0.1818 ns (hp12t_ff_n40C_1v95.lib)
PASS arc_ff hp12t__adand2_lvt_sec_1 PC->X cell_rise: simulated 0.2583 ns, table 0.2675 ns (hp12t_ff_n40C_1v95.lib)
PASS arc_ff hp12t__adbuf_sec_2 PC->X cell_rise: simulated 0.5881 ns, table 0.5881 ns (hp12t_ff_n40C_1v95.lib)
PASS arc_ff hp12t__s2d_1 PC->X cell_rise: simulated 0.6622 ns, table 0.6458 ns (hp12t_ff_n40C_1v95.lib)
PASS arc_ff hp12t__inv_1 A->Y cell_fall: simulated 0.06078 ns, table 0.0608 ns (hp12t_ff_n40C_1v95.lib)
PASS arc_ff hp12t__inv_2 A->Y cell_fall: simulated 0.04454 ns, table 0.04456 ns (hp12t_ff_n40C_1v95.lib)
PASS arc_ff hp12t__inv_4 A->Y cell_fall: simulated 0.03445 ns, table 0.03447 ns (hp12t_ff_n40C_1v95.lib)
PASS arc_ff hp12t__buf_1 A->X cell_rise: simulated 0.09239 ns, table 0.09241 ns (hp12t_ff_n40C_1v95.lib)
PASS arc_ff hp12t__buf_2 A->X cell_rise: simulated 0.1005 ns, table 0.1005 ns (hp12t_ff_n40C_1v95.lib)
PASS arc_ff hp12t__buf_4 A->X cell_rise: simulated 0.1242 ns, table 0.1242 ns (hp12t_ff_n40C_1v95.lib)
PASS arc_ff hp12t__d2s_1 A_N->X cell_fall: simulated 0.5048 ns, table 0.5397 ns (hp12t_ff_n40C_1v95.lib)
PASS phase_tt hp12t__adbuf_1 17 cycles: swing 1.800 V, low 0.021 V, t_rise 0.797 ns, t_fall 0.418 ns
PASS residual_tt hp12t__adbuf_1: highest rail after reset 0.670 V (<= 0.75 V) in 17 cycles
PASS trise_tt hp12t__adbuf_1: t_rise mismatch 0.0397 (<= 0.05; X 0.884 ns, X_N 0.849 ns, 5 fF each)
PASS phase_tt hp12t__adbuf_lvt_1 17 cycles: swing 1.800 V, low 0.021 V, t_rise 0.210 ns, t_fall 0.157 ns
PASS residual_tt hp12t__adbuf_lvt_1: highest rail after reset 0.406 V (<= 0.75 V) in 17 cycles
PASS trise_tt hp12t__adbuf_lvt_1: t_rise mismatch 0.0231 (<= 0.05; X 0.227 ns, X_N 0.222 ns, 5 fF each)
PASS phase_tt hp12t__adbuf_2 17 cycles: swing 1.800 V, low 0.012 V, t_rise 0.683 ns, t_fall 0.330 ns
PASS residual_tt hp12t__adbuf_2: highest rail after reset 0.649 V (<= 0.75 V) in 17 cycles
PASS trise_tt hp12t__adbuf_2: t_rise mismatch 0.0341 (<= 0.05; X 0.807 ns, X_N 0.779 ns, 5 fF each)
PASS phase_tt hp12t__adbuf_4 17 cycles: swing 1.800 V, low 0.006 V, t_rise 0.620 ns, t_fall 0.277 ns
PASS residual_tt hp12t__adbuf_4: highest rail after reset 0.639 V (<= 0.75 V) in 17 cycles
PASS trise_tt hp12t__adbuf_4: t_rise mismatch 0.0059 (<= 0.05; X 0.696 ns, X_N 0.700 ns, 5 fF each)
PASS phase_tt hp12t__adand2_1 17 cycles: swing 1.800 V, low 0.022 V, t_rise 0.837 ns, t_fall 0.467 ns
PASS residual_tt hp12t__adand2_1: highest rail after reset 0.682 V (<= 0.75 V) in 17 cycles
UNMET trise_tt hp12t__adand2_1: t_rise mismatch 0.2611 (> 0.05; X 1.045 ns, X_N 0.772 ns, 5 fF each)
PASS phase_tt hp12t__adand2_lvt_1 17 cycles: swing 1.800 V, low 0.022 V, t_rise 0.132 ns, t_fall 0.109 ns
PASS residual_tt hp12t__adand2_lvt_1: highest rail after reset 0.492 V (<= 0.75 V) in 17 cycles
UNMET trise_tt hp12t__adand2_lvt_1: t_rise mismatch 0.1634 (> 0.05; X 0.274 ns, X_N 0.229 ns, 5 fF each)
PASS phase_tt hp12t__ador2_1 17 cycles: swing 1.800 V, low 0.022 V, t_rise 0.683 ns, t_fall 0.298 ns
PASS residual_tt hp12t__ador2_1: highest rail after reset 0.653 V (<= 0.75 V) in 17 cycles
UNMET trise_tt hp12t__ador2_1: t_rise mismatch 0.2404 (> 0.05; X 0.811 ns, X_N 1.068 ns, 5 fF each)
PASS phase_tt hp12t__adxor2_1 17 cycles: swing 1.799 V, low 0.022 V, t_rise 1.004 ns, t_fall 0.493 ns
PASS residual_tt hp12t__adxor2_1: highest rail after reset 0.743 V (<= 0.75 V) in 17 cycles
PASS trise_tt hp12t__adxor2_1: t_rise mismatch 0.0436 (<= 0.05; X 0.975 ns, X_N 1.020 ns, 5 fF each)
PASS phase_tt hp12t__adbuf_sec_1 17 cycles: swing 1.800 V, low 0.021 V, t_rise 1.237 ns, t_fall 0.589 ns
PASS residual_tt hp12t__adbuf_sec_1: highest rail after reset 0.000 V (<= 0.75 V) in 17 cycles
PASS trise_tt hp12t__adbuf_sec_1: t_rise mismatch 0.0060 (<= 0.05; X 1.124 ns, X_N 1.131 ns, 5 fF each)
PASS phase_tt hp12t__adand2_sec_1 17 cycles: swing 1.800 V, low 0.022 V, t_rise 1.276 ns, t_fall 0.557 ns
PASS residual_tt hp12t__adand2_sec_1: highest rail after reset 0.000 V (<= 0.75 V) in 17 cycles
PASS trise_tt hp12t__adand2_sec_1: t_rise mismatch 0.0082 (<= 0.05; X 1.282 ns, X_N 1.271 ns, 5 fF each)
PASS phase_tt hp12t__ador2_sec_1 17 cycles: swing 1.800 V, low 0.022 V, t_rise 1.231 ns, t_fall 0.538 ns
PASS residual_tt hp12t__ador2_sec_1: highest rail after reset 0.000 V (<= 0.75 V) in 17 cycles
PASS trise_tt hp12t__ador2_sec_1: t_rise mismatch 0.0234 (<= 0.05; X 1.252 ns, X_N 1.282 ns, 5 fF each)
PASS phase_tt hp12t__adbuf_lvt_sec_1 17 cycles: swing 1.800 V, low 0.021 V, t_rise 0.217 ns, t_fall 0.159 ns
PASS residual_tt hp12t__adbuf_lvt_sec_1: highest rail after reset 0.000 V (<= 0.75 V) in 17 cycles
PASS trise_tt hp12t__adbuf_lvt_sec_1: t_rise mismatch 0.0142 (<= 0.05; X 0.270 ns, X_N 0.274 ns, 5 fF each)
PASS phase_tt hp12t__adand2_lvt_sec_1 17 cycles: swing 1.800 V, low 0.022 V, t_rise 0.516 ns, t_fall 0.252 ns
PASS residual_tt hp12t__adand2_lvt_sec_1: highest rail after reset 0.000 V (<= 0.75 V) in 17 cycles
PASS trise_tt hp12t__adand2_lvt_sec_1: t_rise mismatch 0.0124 (<= 0.05; X 0.395 ns, X_N 0.390 ns, 5 fF each)
PASS phase_tt hp12t__adbuf_sec_2 17 cycles: swing 1.800 V, low 0.012 V, t_rise 0.859 ns, t_fall 0.345 ns
PASS residual_tt hp12t__adbuf_sec_2: highest rail after reset 0.000 V (<= 0.75 V) in 17 cycles
PASS trise_tt hp12t__adbuf_sec_2: t_rise mismatch 0.0035 (<= 0.05; X 1.009 ns, X_N 1.006 ns, 5 fF each)
PASS phase_tt hp12t__s2d_1 17 cycles: swing 1.800 V, low 0.011 V, t_rise 0.889 ns, t_fall 0.492 ns
PASS residual_tt hp12t__s2d_1: highest rail after reset 0.668 V (<= 0.75 V) in 17 cycles
PASS phase_tt hp12t__adand3_1 65 cycles: swing 1.800 V, low 0.023 V, t_rise 0.804 ns, t_fall 0.487 ns
PASS residual_tt hp12t__adand3_1: highest rail after reset 0.682 V (<= 0.75 V) in 65 cycles
UNMET trise_tt hp12t__adand3_1: t_rise mismatch 0.3652 (> 0.05; X 1.173 ns, X_N 0.745 ns, 5 fF each)
PASS phase_tt hp12t__ador3_1 65 cycles: swing 1.800 V, low 0.023 V, t_rise 0.697 ns, t_fall 0.360 ns
PASS residual_tt hp12t__ador3_1: highest rail after reset 0.678 V (<= 0.75 V) in 65 cycles
UNMET trise_tt hp12t__ador3_1: t_rise mismatch 0.3137 (> 0.05; X 0.771 ns, X_N 1.123 ns, 5 fF each)
PASS phase_tt hp12t__ada21o_1 65 cycles: swing 1.800 V, low 0.022 V, t_rise 0.886 ns, t_fall 0.447 ns
PASS residual_tt hp12t__ada21o_1: highest rail after reset 0.698 V (<= 0.75 V) in 65 cycles
UNMET trise_tt hp12t__ada21o_1: t_rise mismatch 0.0890 (> 0.05; X 0.882 ns, X_N 0.968 ns, 5 fF each)
PASS phase_tt hp12t__ado21a_1 65 cycles: swing 1.800 V, low 0.022 V, t_rise 1.054 ns, t_fall 0.648 ns
PASS residual_tt hp12t__ado21a_1: highest rail after reset 0.710 V (<= 0.75 V) in 65 cycles
UNMET trise_tt hp12t__ado21a_1: t_rise mismatch 0.1208 (> 0.05; X 1.007 ns, X_N 0.885 ns, 5 fF each)
PASS phase_tt hp12t__ada22o_1 257 cycles: swing 1.800 V, low 0.022 V, t_rise 0.836 ns, t_fall 0.381 ns
PASS residual_tt hp12t__ada22o_1: highest rail after reset 0.695 V (<= 0.75 V) in 257 cycles
UNMET trise_tt hp12t__ada22o_1: t_rise mismatch 0.0876 (> 0.05; X 0.989 ns, X_N 0.903 ns, 5 fF each)
PASS phase_tt hp12t__ado22a_1 257 cycles: swing 1.800 V, low 0.022 V, t_rise 0.931 ns, t_fall 0.462 ns
PASS residual_tt hp12t__ado22a_1: highest rail after reset 0.701 V (<= 0.75 V) in 257 cycles
UNMET trise_tt hp12t__ado22a_1: t_rise mismatch 0.0697 (> 0.05; X 0.930 ns, X_N 0.999 ns, 5 fF each)
PASS phase_tt hp12t__ada211o_1 257 cycles: swing 1.800 V, low 0.023 V, t_rise 0.995 ns, t_fall 0.684 ns
PASS residual_tt hp12t__ada211o_1: highest rail after reset 0.712 V (<= 0.75 V) in 257 cycles
UNMET trise_tt hp12t__ada211o_1: t_rise mismatch 0.2717 (> 0.05; X 0.799 ns, X_N 1.097 ns, 5 fF each)
PASS phase_tt hp12t__d2s_1 holds X = model at 4 points of 17 cycles; set 0.316 ns, reset 0.672 ns
PASS phase_ss hp12t__adbuf_1 17 cycles: swing 1.600 V, low 0.038 V, t_rise 0.955 ns, t_fall 0.476 ns
PASS residual_ss hp12t__adbuf_1: highest rail after reset 0.567 V (<= 0.75 V) in 17 cycles
PASS phase_ss hp12t__adbuf_lvt_1 17 cycles: swing 1.600 V, low 0.037 V, t_rise 0.405 ns, t_fall 0.244 ns
PASS residual_ss hp12t__adbuf_lvt_1: highest rail after reset 0.345 V (<= 0.75 V) in 17 cycles
PASS phase_ss hp12t__adbuf_2 17 cycles: swing 1.600 V, low 0.020 V, t_rise 0.793 ns, t_fall 0.353 ns
PASS residual_ss hp12t__adbuf_2: highest rail after reset 0.544 V (<= 0.75 V) in 17 cycles
PASS phase_ss hp12t__adbuf_4 17 cycles: swing 1.600 V, low 0.010 V, t_rise 0.717 ns, t_fall 0.298 ns
PASS residual_ss hp12t__adbuf_4: highest rail after reset 0.530 V (<= 0.75 V) in 17 cycles
PASS phase_ss hp12t__adand2_1 17 cycles: swing 1.600 V, low 0.038 V, t_rise 1.002 ns, t_fall 0.537 ns
PASS residual_ss hp12t__adand2_1: highest rail after reset 0.582 V (<= 0.75 V) in 17 cycles
PASS phase_ss hp12t__adand2_lvt_1 17 cycles: swing 1.600 V, low 0.038 V, t_rise 0.264 ns, t_fall 0.171 ns
PASS residual_ss hp12t__adand2_lvt_1: highest rail after reset 0.406 V (<= 0.75 V) in 17 cycles
PASS phase_ss hp12t__ador2_1 17 cycles: swing 1.600 V, low 0.038 V, t_rise 0.824 ns, t_fall 0.340 ns
PASS residual_ss hp12t__ador2_1: highest rail after reset 0.545 V (<= 0.75 V) in 17 cycles
PASS phase_ss hp12t__adxor2_1 17 cycles: swing 1.599 V, low 0.038 V, t_rise 1.198 ns, t_fall 0.595 ns
PASS residual_ss hp12t__adxor2_1: highest rail after reset 0.646 V (<= 0.75 V) in 17 cycles
PASS phase_ss hp12t__adbuf_sec_1 17 cycles: swing 1.600 V, low 0.038 V, t_rise 1.479 ns, t_fall 0.671 ns
PASS residual_ss hp12t__adbuf_sec_1: highest rail after reset 0.000 V (<= 0.75 V) in 17 cycles
PASS phase_ss hp12t__adand2_sec_1 17 cycles: swing 1.600 V, low 0.038 V, t_rise 1.525 ns, t_fall 0.620 ns
PASS residual_ss hp12t__adand2_sec_1: highest rail after reset 0.000 V (<= 0.75 V) in 17 cycles
PASS phase_ss hp12t__ador2_sec_1 17 cycles: swing 1.600 V, low 0.038 V, t_rise 1.472 ns, t_fall 0.600 ns
PASS residual_ss hp12t__ador2_sec_1: highest rail after reset 0.000 V (<= 0.75 V) in 17 cycles
PASS phase_ss hp12t__adbuf_lvt_sec_1 17 cycles: swing 1.600 V, low 0.037 V, t_rise 0.461 ns, t_fall 0.247 ns
PASS residual_ss hp12t__adbuf_lvt_sec_1: highest rail after reset 0.000 V (<= 0.75 V) in 17 cycles
PASS phase_ss hp12t__adand2_lvt_sec_1 17 cycles: swing 1.600 V, low 0.038 V, t_rise 0.917 ns, t_fall 0.385 ns
PASS residual_ss hp12t__adand2_lvt_sec_1: highest rail after reset 0.000 V (<= 0.75 V) in 17 cycles
PASS phase_ss hp12t__adbuf_sec_2 17 cycles: swing 1.600 V, low 0.020 V, t_rise 1.017 ns, t_fall 0.369 ns
PASS residual_ss hp12t__adbuf_sec_2: highest rail after reset 0.000 V (<= 0.75 V) in 17 cycles
PASS phase_ss hp12t__s2d_1 17 cycles: swing 1.600 V, low 0.019 V, t_rise 1.061 ns, t_fall 0.576 ns
PASS residual_ss hp12t__s2d_1: highest rail after reset 0.571 V (<= 0.75 V) in 17 cycles
PASS phase_ss hp12t__adand3_1 65 cycles: swing 1.600 V, low 0.038 V, t_rise 0.961 ns, t_fall 0.557 ns
PASS residual_ss hp12t__adand3_1: highest rail after reset 0.574 V (<= 0.75 V) in 65 cycles
PASS phase_ss hp12t__ador3_1 65 cycles: swing 1.600 V, low 0.038 V, t_rise 0.834 ns, t_fall 0.414 ns
PASS residual_ss hp12t__ador3_1: highest rail after reset 0.563 V (<= 0.75 V) in 65 cycles
PASS phase_ss hp12t__ada21o_1 65 cycles: swing 1.600 V, low 0.038 V, t_rise 1.061 ns, t_fall 0.518 ns
PASS residual_ss hp12t__ada21o_1: highest rail after reset 0.588 V (<= 0.75 V) in 65 cycles
PASS phase_ss hp12t__ado21a_1 65 cycles: swing 1.600 V, low 0.038 V, t_rise 1.256 ns, t_fall 0.743 ns
PASS residual_ss hp12t__ado21a_1: highest rail after reset 0.609 V (<= 0.75 V) in 65 cycles
PASS phase_ss hp12t__ada22o_1 257 cycles: swing 1.600 V, low 0.038 V, t_rise 1.004 ns, t_fall 0.442 ns
PASS residual_ss hp12t__ada22o_1: highest rail after reset 0.582 V (<= 0.75 V) in 257 cycles
PASS phase_ss hp12t__ado22a_1 257 cycles: swing 1.600 V, low 0.038 V, t_rise 1.116 ns, t_fall 0.533 ns
PASS residual_ss hp12t__ado22a_1: highest rail after reset 0.589 V (<= 0.75 V) in 257 cycles
PASS phase_ss hp12t__ada211o_1 257 cycles: swing 1.600 V, low 0.038 V, t_rise 1.182 ns, t_fall 0.780 ns
PASS residual_ss hp12t__ada211o_1: highest rail after reset 0.610 V (<= 0.75 V) in 257 cycles
PASS phase_ss hp12t__d2s_1 holds X = model at 4 points of 17 cycles; set 0.625 ns, reset 1.269 ns
PASS phase_fs hp12t__adbuf_1 17 cycles: swing 1.800 V, low 0.026 V, t_rise 0.446 ns, t_fall 0.191 ns
PASS residual_fs hp12t__adbuf_1: highest rail after reset 0.530 V (<= 0.75 V) in 17 cycles
PASS phase_fs hp12t__adbuf_lvt_1 17 cycles: swing 1.800 V, low 0.026 V, t_rise 0.136 ns, t_fall 0.121 ns
PASS residual_fs hp12t__adbuf_lvt_1: highest rail after reset 0.167 V (<= 0.75 V) in 17 cycles
PASS phase_fs hp12t__adbuf_2 17 cycles: swing 1.800 V, low 0.014 V, t_rise 0.355 ns, t_fall 0.148 ns
PASS residual_fs hp12t__adbuf_2: highest rail after reset 0.553 V (<= 0.75 V) in 17 cycles
PASS phase_fs hp12t__adbuf_4 17 cycles: swing 1.800 V, low 0.007 V, t_rise 0.300 ns, t_fall 0.125 ns
PASS residual_fs hp12t__adbuf_4: highest rail after reset 0.535 V (<= 0.75 V) in 17 cycles
PASS phase_fs hp12t__adand2_1 17 cycles: swing 1.800 V, low 0.026 V, t_rise 0.499 ns, t_fall 0.216 ns
PASS residual_fs hp12t__adand2_1: highest rail after reset 0.556 V (<= 0.75 V) in 17 cycles
PASS phase_fs hp12t__adand2_lvt_1 17 cycles: swing 1.800 V, low 0.026 V, t_rise 0.096 ns, t_fall 0.084 ns
PASS residual_fs hp12t__adand2_lvt_1: highest rail after reset 0.307 V (<= 0.75 V) in 17 cycles
PASS phase_fs hp12t__ador2_1 17 cycles: swing 1.800 V, low 0.026 V, t_rise 0.344 ns, t_fall 0.137 ns
PASS residual_fs hp12t__ador2_1: highest rail after reset 0.541 V (<= 0.75 V) in 17 cycles
PASS phase_fs hp12t__adxor2_1 17 cycles: swing 1.799 V, low 0.026 V, t_rise 0.651 ns, t_fall 0.246 ns
PASS residual_fs hp12t__adxor2_1: highest rail after reset 0.615 V (<= 0.75 V) in 17 cycles
PASS phase_fs hp12t__adbuf_sec_1 17 cycles: swing 1.800 V, low 0.026 V, t_rise 0.779 ns, t_fall 0.270 ns
PASS residual_fs hp12t__adbuf_sec_1: highest rail after reset 0.000 V (<= 0.75 V) in 17 cycles
PASS phase_fs hp12t__adand2_sec_1 17 cycles: swing 1.800 V, low 0.026 V, t_rise 0.828 ns, t_fall 0.256 ns
PASS residual_fs hp12t__adand2_sec_1: highest rail after reset 0.000 V (<= 0.75 V) in 17 cycles
PASS phase_fs hp12t__ador2_sec_1 17 cycles: swing 1.800 V, low 0.026 V, t_rise 0.781 ns, t_fall 0.247 ns
PASS residual_fs hp12t__ador2_sec_1: highest rail after reset 0.000 V (<= 0.75 V) in 17 cycles
PASS phase_fs hp12t__adbuf_lvt_sec_1 17 cycles: swing 1.800 V, low 0.026 V, t_rise 0.136 ns, t_fall 0.123 ns
PASS residual_fs hp12t__adbuf_lvt_sec_1: highest rail after reset 0.000 V (<= 0.75 V) in 17 cycles
PASS phase_fs hp12t__adand2_lvt_sec_1 17 cycles: swing 1.800 V, low 0.026 V, t_rise 0.274 ns, t_fall 0.198 ns
PASS residual_fs hp12t__adand2_lvt_sec_1: highest rail after reset 0.000 V (<= 0.75 V) in 17 cycles
PASS phase_fs hp12t__adbuf_sec_2 17 cycles: swing 1.800 V, low 0.014 V, t_rise 0.469 ns, t_fall 0.155 ns
PASS residual_fs hp12t__adbuf_sec_2: highest rail after reset 0.000 V (<= 0.75 V) in 17 cycles
PASS phase_fs hp12t__s2d_1 17 cycles: swing 1.800 V, low 0.013 V, t_rise 0.511 ns, t_fall 0.229 ns
PASS residual_fs hp12t__s2d_1: highest rail after reset 0.574 V (<= 0.75 V) in 17 cycles
PASS phase_fs hp12t__adand3_1 65 cycles: swing 1.800 V, low 0.026 V, t_rise 0.490 ns, t_fall 0.226 ns
PASS residual_fs hp12t__adand3_1: highest rail after reset 0.568 V (<= 0.75 V) in 65 cycles
PASS phase_fs hp12t__ador3_1 65 cycles: swing 1.800 V, low 0.026 V, t_rise 0.381 ns, t_fall 0.168 ns
PASS residual_fs hp12t__ador3_1: highest rail after reset 0.562 V (<= 0.75 V) in 65 cycles
PASS phase_fs hp12t__ada21o_1 65 cycles: swing 1.800 V, low 0.026 V, t_rise 0.531 ns, t_fall 0.210 ns
PASS residual_fs hp12t__ada21o_1: highest rail after reset 0.580 V (<= 0.75 V) in 65 cycles
PASS phase_fs hp12t__ado21a_1 65 cycles: swing 1.800 V, low 0.026 V, t_rise 0.701 ns, t_fall 0.300 ns
PASS residual_fs hp12t__ado21a_1: highest rail after reset 0.598 V (<= 0.75 V) in 65 cycles
PASS phase_fs hp12t__ada22o_1 257 cycles: swing 1.800 V, low 0.026 V, t_rise 0.478 ns, t_fall 0.180 ns
PASS residual_fs hp12t__ada22o_1: highest rail after reset 0.583 V (<= 0.75 V) in 257 cycles
PASS phase_fs hp12t__ado22a_1 257 cycles: swing 1.800 V, low 0.026 V, t_rise 0.569 ns, t_fall 0.217 ns
PASS residual_fs hp12t__ado22a_1: highest rail after reset 0.588 V (<= 0.75 V) in 257 cycles
PASS phase_fs hp12t__ada211o_1 257 cycles: swing 1.800 V, low 0.026 V, t_rise 0.671 ns, t_fall 0.315 ns
PASS residual_fs hp12t__ada211o_1: highest rail after reset 0.601 V (<= 0.75 V) in 257 cycles
PASS phase_fs hp12t__d2s_1 holds X = model at 4 points of 17 cycles; set 0.565 ns, reset 0.908 ns
PASS phase_ff hp12t__adbuf_1 17 cycles: swing 1.950 V, low 0.014 V, t_rise 0.671 ns, t_fall 0.371 ns
PASS residual_ff hp12t__adbuf_1: highest rail after reset 0.734 V (<= 0.75 V) in 17 cycles
PASS phase_ff hp12t__adbuf_lvt_1 17 cycles: swing 1.950 V, low 0.014 V, t_rise 0.113 ns, t_fall 0.102 ns
PASS residual_ff hp12t__adbuf_lvt_1: highest rail after reset 0.424 V (<= 0.75 V) in 17 cycles
PASS phase_ff hp12t__adbuf_2 17 cycles: swing 1.950 V, low 0.008 V, t_rise 0.592 ns, t_fall 0.326 ns
PASS residual_ff hp12t__adbuf_2: highest rail after reset 0.719 V (<= 0.75 V) in 17 cycles
PASS phase_ff hp12t__adbuf_4 17 cycles: swing 1.950 V, low 0.004 V, t_rise 0.537 ns, t_fall 0.272 ns
PASS residual_ff hp12t__adbuf_4: highest rail after reset 0.711 V (<= 0.75 V) in 17 cycles
PASS phase_ff hp12t__adand2_1 17 cycles: swing 1.950 V, low 0.015 V, t_rise 0.711 ns, t_fall 0.415 ns
PASS residual_ff hp12t__adand2_1: highest rail after reset 0.744 V (<= 0.75 V) in 17 cycles
PASS phase_ff hp12t__adand2_lvt_1 17 cycles: swing 1.950 V, low 0.015 V, t_rise 0.079 ns, t_fall 0.070 ns
PASS residual_ff hp12t__adand2_lvt_1: highest rail after reset 0.499 V (<= 0.75 V) in 17 cycles
PASS phase_ff hp12t__ador2_1 17 cycles: swing 1.950 V, low 0.015 V, t_rise 0.553 ns, t_fall 0.265 ns
PASS residual_ff hp12t__ador2_1: highest rail after reset 0.743 V (<= 0.75 V) in 17 cycles
PASS phase_ff hp12t__adxor2_1 17 cycles: swing 1.949 V, low 0.015 V, t_rise 0.827 ns, t_fall 0.458 ns
UNMET residual_ff hp12t__adxor2_1: highest rail after reset 0.794 V; residual over the bound in 6 of 17 cycles, first: cycle 1: 7.591998560e-01 V > 0.75 V; cycle 8: 7.936463185e-01 V > 0.75 V; cycle 10: 7.929258550e-01 V > 0.75 V;
PASS phase_ff hp12t__adbuf_sec_1 17 cycles: swing 1.950 V, low 0.014 V, t_rise 1.026 ns, t_fall 0.519 ns
PASS residual_ff hp12t__adbuf_sec_1: highest rail after reset 0.000 V (<= 0.75 V) in 17 cycles
PASS phase_ff hp12t__adand2_sec_1 17 cycles: swing 1.950 V, low 0.015 V, t_rise 1.061 ns, t_fall 0.506 ns
PASS residual_ff hp12t__adand2_sec_1: highest rail after reset 0.000 V (<= 0.75 V) in 17 cycles
PASS phase_ff hp12t__ador2_sec_1 17 cycles: swing 1.950 V, low 0.015 V, t_rise 1.021 ns, t_fall 0.486 ns
PASS residual_ff hp12t__ador2_sec_1: highest rail after reset 0.000 V (<= 0.75 V) in 17 cycles
PASS phase_ff hp12t__adbuf_lvt_sec_1 17 cycles: swing 1.950 V, low 0.014 V, t_rise 0.112 ns, t_fall 0.102 ns
PASS residual_ff hp12t__adbuf_lvt_sec_1: highest rail after reset 0.000 V (<= 0.75 V) in 17 cycles
PASS phase_ff hp12t__adand2_lvt_sec_1 17 cycles: swing 1.950 V, low 0.015 V, t_rise 0.248 ns, t_fall 0.169 ns
PASS residual_ff hp12t__adand2_lvt_sec_1: highest rail after reset 0.000 V (<= 0.75 V) in 17 cycles
PASS phase_ff hp12t__adbuf_sec_2 17 cycles: swing 1.950 V, low 0.008 V, t_rise 0.710 ns, t_fall 0.337 ns
PASS residual_ff hp12t__adbuf_sec_2: highest rail after reset 0.000 V (<= 0.75 V) in 17 cycles
PASS phase_ff hp12t__s2d_1 17 cycles: swing 1.950 V, low 0.008 V, t_rise 0.749 ns, t_fall 0.433 ns
PASS residual_ff hp12t__s2d_1: highest rail after reset 0.732 V (<= 0.75 V) in 17 cycles
PASS phase_ff hp12t__adand3_1 65 cycles: swing 1.950 V, low 0.015 V, t_rise 0.690 ns, t_fall 0.440 ns
UNMET residual_ff hp12t__adand3_1: highest rail after reset 0.756 V; residual over the bound in 5 of 65 cycles, first: cycle 6: 7.517944795e-01 V > 0.75 V; cycle 10: 7.508490200e-01 V > 0.75 V; cycle 16: 7.501342715e-01 V > 0.75 V;
PASS phase_ff hp12t__ador3_1 65 cycles: swing 1.950 V, low 0.015 V, t_rise 0.597 ns, t_fall 0.332 ns
UNMET residual_ff hp12t__ador3_1: highest rail after reset 0.758 V; residual over the bound in 5 of 65 cycles, first: cycle 31: 7.562909800e-01 V > 0.75 V; cycle 51: 7.577765140e-01 V > 0.75 V; cycle 53: 7.554169980e-01 V > 0.75 V;
PASS phase_ff hp12t__ada21o_1 65 cycles: swing 1.950 V, low 0.015 V, t_rise 0.749 ns, t_fall 0.408 ns
UNMET residual_ff hp12t__ada21o_1: highest rail after reset 0.774 V; residual over the bound in 8 of 65 cycles, first: cycle 49: 7.648620965e-01 V > 0.75 V; cycle 51: 7.738355375e-01 V > 0.75 V; cycle 53: 7.735523655e-01 V > 0.75 V;
PASS phase_ff hp12t__ado21a_1 65 cycles: swing 1.950 V, low 0.015 V, t_rise 0.898 ns, t_fall 0.581 ns
UNMET residual_ff hp12t__ado21a_1: highest rail after reset 0.778 V; residual over the bound in 12 of 65 cycles, first: cycle 4: 7.627515615e-01 V > 0.75 V; cycle 6: 7.777406700e-01 V > 0.75 V; cycle 16: 7.564590735e-01 V > 0.75 V;
PASS phase_ff hp12t__ada22o_1 257 cycles: swing 1.950 V, low 0.015 V, t_rise 0.702 ns, t_fall 0.350 ns
UNMET residual_ff hp12t__ada22o_1: highest rail after reset 0.779 V; residual over the bound in 17 of 257 cycles, first: cycle 12: 7.536307980e-01 V > 0.75 V; cycle 38: 7.556544900e-01 V > 0.75 V; cycle 39: 7.709474675e-01 V > 0.75 V;
PASS phase_ff hp12t__ado22a_1 257 cycles: swing 1.950 V, low 0.015 V, t_rise 0.786 ns, t_fall 0.423 ns
UNMET residual_ff hp12t__ado22a_1: highest rail after reset 0.778 V; residual over the bound in 27 of 257 cycles, first: cycle 4: 7.566055525e-01 V > 0.75 V; cycle 6: 7.777249750e-01 V > 0.75 V; cycle 33: 7.567705000e-01 V > 0.75 V;
PASS phase_ff hp12t__ada211o_1 257 cycles: swing 1.950 V, low 0.015 V, t_rise 0.858 ns, t_fall 0.613 ns
UNMET residual_ff hp12t__ada211o_1: highest rail after reset 0.779 V; residual over the bound in 105 of 257 cycles, first: cycle 32: 7.553604760e-01 V > 0.75 V; cycle 113: 7.676880145e-01 V > 0.75 V; cycle 114: 7.553124865e-01 V > 0.75 V;
PASS phase_ff hp12t__d2s_1 holds X = model at 4 points of 17 cycles; set 0.136 ns, reset 0.348 ns
PASS phase_sf hp12t__adbuf_1 17 cycles: swing 1.800 V, low 0.016 V, t_rise 1.200 ns, t_fall 1.610 ns
UNMET residual_sf hp12t__adbuf_1: highest rail after reset 0.765 V; residual over the bound in 4 of 17 cycles, first: cycle 7: 7.646660020e-01 V > 0.75 V; cycle 8: 7.646576320e-01 V > 0.75 V; cycle 11: 7.646590155e-01 V > 0.75 V;
PASS phase_sf hp12t__adbuf_lvt_1 17 cycles: swing 1.800 V, low 0.016 V, t_rise 0.473 ns, t_fall 0.246 ns
PASS residual_sf hp12t__adbuf_lvt_1: highest rail after reset 0.566 V (<= 0.75 V) in 17 cycles
PASS phase_sf hp12t__adbuf_2 17 cycles: swing 1.800 V, low 0.009 V, t_rise 1.046 ns, t_fall 1.155 ns
PASS residual_sf hp12t__adbuf_2: highest rail after reset 0.729 V (<= 0.75 V) in 17 cycles
PASS phase_sf hp12t__adbuf_4 17 cycles: swing 1.800 V, low 0.005 V, t_rise 0.978 ns, t_fall 0.957 ns
PASS residual_sf hp12t__adbuf_4: highest rail after reset 0.719 V (<= 0.75 V) in 17 cycles
PASS phase_sf hp12t__adand2_1 17 cycles: swing 1.800 V, low 0.018 V, t_rise 1.207 ns, t_fall 1.780 ns
UNMET residual_sf hp12t__adand2_1: highest rail after reset 0.777 V; residual over the bound in 2 of 17 cycles, first: cycle 8: 7.558867990e-01 V > 0.75 V; cycle 15: 7.770148500e-01 V > 0.75 V;
PASS phase_sf hp12t__adand2_lvt_1 17 cycles: swing 1.800 V, low 0.018 V, t_rise 0.317 ns, t_fall 0.171 ns
PASS residual_sf hp12t__adand2_lvt_1: highest rail after reset 0.628 V (<= 0.75 V) in 17 cycles
PASS phase_sf hp12t__ador2_1 17 cycles: swing 1.800 V, low 0.018 V, t_rise 1.086 ns, t_fall 1.170 ns
PASS residual_sf hp12t__ador2_1: highest rail after reset 0.747 V (<= 0.75 V) in 17 cycles
PASS phase_sf hp12t__adxor2_1 17 cycles: swing 1.800 V, low 0.018 V, t_rise 1.380 ns, t_fall 1.983 ns
UNMET residual_sf hp12t__adxor2_1: highest rail after reset 0.839 V; residual over the bound in 7 of 17 cycles, first: cycle 1: 7.791891065e-01 V > 0.75 V; cycle 8: 8.181568015e-01 V > 0.75 V; cycle 10: 8.387789080e-01 V > 0.75 V;
PASS phase_sf hp12t__adbuf_sec_1 17 cycles: swing 1.800 V, low 0.016 V, t_rise 1.727 ns, t_fall 2.206 ns
PASS residual_sf hp12t__adbuf_sec_1: highest rail after reset 0.000 V (<= 0.75 V) in 17 cycles
PASS phase_sf hp12t__adand2_sec_1 17 cycles: swing 1.800 V, low 0.018 V, t_rise 1.759 ns, t_fall 2.206 ns
PASS residual_sf hp12t__adand2_sec_1: highest rail after reset 0.000 V (<= 0.75 V) in 17 cycles
PASS phase_sf hp12t__ador2_sec_1 17 cycles: swing 1.800 V, low 0.018 V, t_rise 1.714 ns, t_fall 2.114 ns
PASS residual_sf hp12t__ador2_sec_1: highest rail after reset 0.000 V (<= 0.75 V) in 17 cycles
PASS phase_sf hp12t__adbuf_lvt_sec_1 17 cycles: swing 1.800 V, low 0.016 V, t_rise 0.617 ns, t_fall 0.247 ns
PASS residual_sf hp12t__adbuf_lvt_sec_1: highest rail after reset 0.000 V (<= 0.75 V) in 17 cycles
PASS phase_sf hp12t__adand2_lvt_sec_1 17 cycles: swing 1.800 V, low 0.018 V, t_rise 1.054 ns, t_fall 0.396 ns
PASS residual_sf hp12t__adand2_lvt_sec_1: highest rail after reset 0.000 V (<= 0.75 V) in 17 cycles
PASS phase_sf hp12t__adbuf_sec_2 17 cycles: swing 1.800 V, low 0.009 V, t_rise 1.276 ns, t_fall 1.200 ns
PASS residual_sf hp12t__adbuf_sec_2: highest rail after reset 0.000 V (<= 0.75 V) in 17 cycles
PASS phase_sf hp12t__s2d_1 17 cycles: swing 1.800 V, low 0.010 V, t_rise 1.294 ns, t_fall 1.889 ns
UNMET residual_sf hp12t__s2d_1: highest rail after reset 0.762 V; residual over the bound in 5 of 17 cycles, first: cycle 1: 7.618122440e-01 V > 0.75 V; cycle 4: 7.618121200e-01 V > 0.75 V; cycle 5: 7.618121140e-01 V > 0.75 V;
PASS phase_sf hp12t__adand3_1 65 cycles: swing 1.800 V, low 0.019 V, t_rise 1.136 ns, t_fall 1.897 ns
UNMET residual_sf hp12t__adand3_1: highest rail after reset 0.778 V; residual over the bound in 45 of 65 cycles, first: cycle 1: 7.535746235e-01 V > 0.75 V; cycle 3: 7.536033115e-01 V > 0.75 V; cycle 4: 7.527074930e-01 V > 0.75 V;
PASS phase_sf hp12t__ador3_1 65 cycles: swing 1.800 V, low 0.019 V, t_rise 1.054 ns, t_fall 1.483 ns
UNMET residual_sf hp12t__ador3_1: highest rail after reset 0.774 V; residual over the bound in 16 of 65 cycles, first: cycle 1: 7.598709965e-01 V > 0.75 V; cycle 29: 7.592780540e-01 V > 0.75 V; cycle 31: 7.726671875e-01 V > 0.75 V;
PASS phase_sf hp12t__ada21o_1 65 cycles: swing 1.800 V, low 0.018 V, t_rise 1.276 ns, t_fall 1.807 ns
UNMET residual_sf hp12t__ada21o_1: highest rail after reset 0.793 V; residual over the bound in 19 of 65 cycles, first: cycle 16: 7.626122745e-01 V > 0.75 V; cycle 39: 7.548246665e-01 V > 0.75 V; cycle 40: 7.546045690e-01 V > 0.75 V;
PASS phase_sf hp12t__ado21a_1 65 cycles: swing 1.800 V, low 0.018 V, t_rise 1.428 ns, t_fall 2.454 ns
UNMET residual_sf hp12t__ado21a_1: highest rail after reset 0.806 V; residual over the bound in 29 of 65 cycles, first: cycle 1: 7.759027070e-01 V > 0.75 V; cycle 3: 7.758671380e-01 V > 0.75 V; cycle 4: 7.922670915e-01 V > 0.75 V;
PASS phase_sf hp12t__ada22o_1 257 cycles: swing 1.800 V, low 0.018 V, t_rise 1.237 ns, t_fall 1.538 ns
UNMET residual_sf hp12t__ada22o_1: highest rail after reset 0.791 V; residual over the bound in 55 of 257 cycles, first: cycle 1: 7.514794940e-01 V > 0.75 V; cycle 3: 7.514831090e-01 V > 0.75 V; cycle 5: 7.515161385e-01 V > 0.75 V;
PASS phase_sf hp12t__ado22a_1 257 cycles: swing 1.800 V, low 0.018 V, t_rise 1.329 ns, t_fall 1.863 ns
UNMET residual_sf hp12t__ado22a_1: highest rail after reset 0.798 V; residual over the bound in 76 of 257 cycles, first: cycle 4: 7.762134625e-01 V > 0.75 V; cycle 6: 7.979885380e-01 V > 0.75 V; cycle 16: 7.508255060e-01 V > 0.75 V;
PASS phase_sf hp12t__ada211o_1 257 cycles: swing 1.800 V, low 0.019 V, t_rise 1.325 ns, t_fall 2.590 ns
UNMET residual_sf hp12t__ada211o_1: highest rail after reset 0.809 V; residual over the bound in 171 of 257 cycles, first: cycle 1: 7.705756175e-01 V > 0.75 V; cycle 2: 7.532601540e-01 V > 0.75 V; cycle 3: 7.706334070e-01 V > 0.75 V;
PASS phase_sf hp12t__d2s_1 holds X = model at 4 points of 17 cycles; set 0.195 ns, reset 0.563 ns
PASS fault drc_spacing_cut caught by: drc_magic drc_klayout 
PASS fault only_contact_removed caught by: lvs 
PASS fault out_b_floats_in_hold caught by: lvs phase_bench 
PASS fault inputs_swapped_asymmetric caught by: lvs 
PASS fault ao21_A1_B1_swapped caught by: lvs phase_bench 
PASS fault discharge_disabled caught by: energy_sec 
PASS fault exit_latch_fights caught by: contention flip_energy 
PASS fault lef_pin_moved caught by: lef 
PASS fault liberty_delay_halved caught by: lib arc_tt 
PASS fault kit_cell_copy caught by: kitxor 
PASS fault lef_obs_over_input caught by: pin_access 
PASS fault block_wire_cut caught by: block_lvs 
PASS fault block_met1_spacing caught by: block_drc_magic block_drc_klayout 
PASS sbox_spice_tt: 32 evaluations (16 inputs, two orders) match tests/cases/present_sbox.txt, T = 40 ns (and the first 16 at 1 MHz), 1.8 V, 25 C, outputs within 10% of a rail; E/eval (mean, PC + VPWR) 392.7 fJ (PC NED 0.4437) at 40 ns, 325.3 fJ (PC NED 0.5083) at 1 MHz; ngspice 96 s, total 110 s
PASS sbox_spice_ss: 32 evaluations (16 inputs, two orders) match tests/cases/present_sbox.txt, T = 40 ns, 1.6 V, 100 C, outputs within 10% of a rail; E/eval (mean, PC + VPWR) 356.8 fJ (PC NED 0.4509) at 40 ns; ngspice 45 s, total 59 s
PASS energy_sec hp12t__adbuf_sec_1: pair NED <= 0.10, t_rise mismatch <= 0.05; 1 MHz 5 fF: 0.0366; 1 MHz 10 fF: 0.0225; 25 MHz 5 fF: 0.0391; 25 MHz 10 fF: 0.0270; t_rise mismatch 5 fF: 0.0062; t_rise mismatch 10 fF: 0.0045;
PASS energy_sec hp12t__adand2_sec_1: pair NED <= 0.10, t_rise mismatch <= 0.05; 1 MHz 5 fF: 0.0802; 1 MHz 10 fF: 0.0581; 25 MHz 5 fF: 0.0541; 25 MHz 10 fF: 0.0370; t_rise mismatch 5 fF: 0.0081; t_rise mismatch 10 fF: 0.0084;
PASS energy_sec hp12t__ador2_sec_1: pair NED <= 0.10, t_rise mismatch <= 0.05; 1 MHz 5 fF: 0.0922; 1 MHz 10 fF: 0.0688; 25 MHz 5 fF: 0.0801; 25 MHz 10 fF: 0.0615; t_rise mismatch 5 fF: 0.0240; t_rise mismatch 10 fF: 0.0192;
PASS energy_sec hp12t__adbuf_lvt_sec_1: pair NED <= 0.10, t_rise mismatch <= 0.05; 1 MHz 5 fF: 0.0360; 1 MHz 10 fF: 0.0265; 25 MHz 5 fF: 0.0495; 25 MHz 10 fF: 0.0325; t_rise mismatch 5 fF: 0.0138; t_rise mismatch 10 fF: 0.0105;
UNMET energy_sec hp12t__adand2_lvt_sec_1: NED 0.1065 > 0.10 at 1 MHz 5 fF; 1 MHz 5 fF: 0.1065; 1 MHz 10 fF: 0.0858; 25 MHz 5 fF: 0.0755; 25 MHz 10 fF: 0.0516; t_rise mismatch 5 fF: 0.0126; t_rise mismatch 10 fF: 0.0143;
PASS energy_sec hp12t__adbuf_sec_2: pair NED <= 0.10, t_rise mismatch <= 0.05; 1 MHz 5 fF: 0.0240; 1 MHz 10 fF: 0.0166; 25 MHz 5 fF: 0.0253; 25 MHz 10 fF: 0.0176; t_rise mismatch 5 fF: 0.0036; t_rise mismatch 10 fF: 0.0026;
PASS kit_sbox: 17 kit cells, 107.603200 um^2, all 16 outputs correct at 40 and 1000 ns; mean gate energy 146.2 fJ (T=40 ns), 147.6 fJ (T=1000 ns); gate+drivers 193.2 / 194.7 fJ; NED 0.7434/0.7410, NSD 0.3640/0.3627
PASS sbox_vs_kit present_sbox: 325.3 fJ per evaluation at 1 MHz, tt, every supply (PC 211.3 + VPWR 113.9) against the kit's 147.57 fJ (its cells' VPWR; input drivers not counted): ratio 2.20 <= 3
PASS sbox_levels present_sbox: 48 2N-2N2P gates, every path crosses 5 phases after entry, each gate one PC after its inputs
PASS sbox_model: the netlist on the cells' Verilog models gives tests/cases/present_sbox.txt for 32 inputs (16 in order, 16 in stride-7 order)
PASS sbox_routed_model: the netlist on the cells' Verilog models gives tests/cases/present_sbox.txt for 32 inputs (16 in order, 16 in stride-7 order)
PASS flip_energy hp12t__d2s_1: every flip <= 50 fJ from VPWR (5 fF); rise 43.3 fJ at T = 1000 ns; fall 26.1 fJ at T = 1000 ns; rise 34.7 fJ at T = 40 ns; fall 20.7 fJ at T = 40 ns; 10 us: rise 133.4 fall 83.4 fJ
PASS cdl views/hp12t.cdl: views/hp12t.cdl equals the cells' CDL joined
PASS drc_magic mix mix=0 
PASS drc_klayout mix mix=0 
PASS lef hp12t_site
PASS tap_continuity hp12t__tap_1 ties VPB=hp12t__inv_1_0/VPB to VPWR and VNB=VSUBS to VGND
PASS static_tt logic: inv_1,inv_2,inv_4,buf_1,buf_2,buf_4 match the Verilog model on 8 vectors (5 fF each); tpd inv_1 6.057537e-11 s inv_2 4.880187e-11 s inv_4 4.149515e-11 s buf_1 1.023226e-10 s buf_2 1.061011e-10 s buf_4 1.310302e-10 s
PASS static_tt_specify hp12t__inv_1 A->Y 61 ps vs simulated 6.057537e-11 s (within 10%)
PASS static_tt_specify hp12t__inv_2 A->Y 49 ps vs simulated 4.880187e-11 s (within 10%)
PASS static_tt_specify hp12t__inv_4 A->Y 41 ps vs simulated 4.149515e-11 s (within 10%)
PASS static_tt_specify hp12t__buf_1 A->X 102 ps vs simulated 1.023226e-10 s (within 10%)
PASS static_tt_specify hp12t__buf_2 A->X 106 ps vs simulated 1.061011e-10 s (within 10%)
PASS static_tt_specify hp12t__buf_4 A->X 131 ps vs simulated 1.310302e-10 s (within 10%)
PASS static_tt hp12t__conb_1 HI=1.783665e+00 V LO=4.136182e-03 V under 1 Mohm loads (>=95%/<=5% of 1.8 V)
PASS static_tt hp12t__decap_6 C=10.02 fF (>= 3 fF)
PASS static_ss logic: inv_1,inv_2,inv_4,buf_1,buf_2,buf_4 match the Verilog model on 8 vectors (5 fF each); tpd inv_1 8.992427e-11 s inv_2 7.045572e-11 s inv_4 6.023459e-11 s buf_1 1.453035e-10 s buf_2 1.559505e-10 s buf_4 1.983266e-10 s
PASS static_ss hp12t__conb_1 HI=1.580514e+00 V LO=6.227113e-03 V under 1 Mohm loads (>=95%/<=5% of 1.6 V)
PASS static_ss hp12t__decap_6 C=9.90 fF (>= 3 fF)
PASS devcount hp12t__ada211o_1 X = (A1 & A2) | B1 | C1: cost 10N+2P equals hp12t__ada211o_1.cdl 10N+2P, hp12t__ada211o_1.lvs.spice 10N+2P, hp12t__ada211o_1.pex.spice 10N+2P
PASS devcount hp12t__ada21o_1 X = (A1 & A2) | B1: cost 8N+2P equals hp12t__ada21o_1.cdl 8N+2P, hp12t__ada21o_1.lvs.spice 8N+2P, hp12t__ada21o_1.pex.spice 8N+2P
PASS devcount hp12t__ada22o_1 X = (A1 & A2) | (B1 & B2): cost 10N+2P equals hp12t__ada22o_1.cdl 10N+2P, hp12t__ada22o_1.lvs.spice 10N+2P, hp12t__ada22o_1.pex.spice 10N+2P
PASS devcount hp12t__adand2_1 X = A & B: cost 6N+2P equals hp12t__adand2_1.cdl 6N+2P, hp12t__adand2_1.lvs.spice 6N+2P, hp12t__adand2_1.pex.spice 6N+2P
PASS devcount hp12t__adand2_lvt_1 X = A & B: cost 6N+2P equals hp12t__adand2_lvt_1.cdl 6N+2P, hp12t__adand2_lvt_1.lvs.spice 6N+2P, hp12t__adand2_lvt_1.pex.spice 6N+2P
PASS devcount hp12t__adand2_lvt_sec_1 X = A & B: cost 10N+2P equals hp12t__adand2_lvt_sec_1.cdl 10N+2P, hp12t__adand2_lvt_sec_1.lvs.spice 10N+2P, hp12t__adand2_lvt_sec_1.pex.spice 10N+2P
PASS devcount hp12t__adand2_sec_1 X = A & B: cost 10N+2P equals hp12t__adand2_sec_1.cdl 10N+2P, hp12t__adand2_sec_1.lvs.spice 10N+2P, hp12t__adand2_sec_1.pex.spice 10N+2P
PASS devcount hp12t__adand3_1 X = A & B & C: cost 8N+2P equals hp12t__adand3_1.cdl 8N+2P, hp12t__adand3_1.lvs.spice 8N+2P, hp12t__adand3_1.pex.spice 8N+2P
PASS devcount hp12t__adbuf_1 X = A: cost 4N+2P equals hp12t__adbuf_1.cdl 4N+2P, hp12t__adbuf_1.lvs.spice 4N+2P, hp12t__adbuf_1.pex.spice 4N+2P
PASS devcount hp12t__adbuf_2 X = A: cost 4N+2P equals hp12t__adbuf_2.cdl 4N+2P, hp12t__adbuf_2.lvs.spice 4N+2P, hp12t__adbuf_2.pex.spice 4N+2P
PASS devcount hp12t__adbuf_4 X = A: cost 8N+4P equals hp12t__adbuf_4.cdl 8N+4P, hp12t__adbuf_4.lvs.spice 8N+4P, hp12t__adbuf_4.pex.spice 8N+4P
PASS devcount hp12t__adbuf_lvt_1 X = A: cost 4N+2P equals hp12t__adbuf_lvt_1.cdl 4N+2P, hp12t__adbuf_lvt_1.lvs.spice 4N+2P, hp12t__adbuf_lvt_1.pex.spice 4N+2P
PASS devcount hp12t__adbuf_lvt_sec_1 X = A: cost 6N+2P equals hp12t__adbuf_lvt_sec_1.cdl 6N+2P, hp12t__adbuf_lvt_sec_1.lvs.spice 6N+2P, hp12t__adbuf_lvt_sec_1.pex.spice 6N+2P
PASS devcount hp12t__adbuf_sec_1 X = A: cost 6N+2P equals hp12t__adbuf_sec_1.cdl 6N+2P, hp12t__adbuf_sec_1.lvs.spice 6N+2P, hp12t__adbuf_sec_1.pex.spice 6N+2P
PASS devcount hp12t__adbuf_sec_2 X = A: cost 6N+2P equals hp12t__adbuf_sec_2.cdl 6N+2P, hp12t__adbuf_sec_2.lvs.spice 6N+2P, hp12t__adbuf_sec_2.pex.spice 6N+2P
PASS devcount hp12t__ado21a_1 X = (A1 | A2) & B1: cost 8N+2P equals hp12t__ado21a_1.cdl 8N+2P, hp12t__ado21a_1.lvs.spice 8N+2P, hp12t__ado21a_1.pex.spice 8N+2P
PASS devcount hp12t__ado22a_1 X = (A1 | A2) & (B1 | B2): cost 10N+2P equals hp12t__ado22a_1.cdl 10N+2P, hp12t__ado22a_1.lvs.spice 10N+2P, hp12t__ado22a_1.pex.spice 10N+2P
PASS devcount hp12t__ador2_1 X = A | B: cost 6N+2P equals hp12t__ador2_1.cdl 6N+2P, hp12t__ador2_1.lvs.spice 6N+2P, hp12t__ador2_1.pex.spice 6N+2P
PASS devcount hp12t__ador2_sec_1 X = A | B: cost 10N+2P equals hp12t__ador2_sec_1.cdl 10N+2P, hp12t__ador2_sec_1.lvs.spice 10N+2P, hp12t__ador2_sec_1.pex.spice 10N+2P
PASS devcount hp12t__ador3_1 X = A | B | C: cost 8N+2P equals hp12t__ador3_1.cdl 8N+2P, hp12t__ador3_1.lvs.spice 8N+2P, hp12t__ador3_1.pex.spice 8N+2P
PASS devcount hp12t__adxor2_1 X = (A & !B) | (!A & B): cost 10N+2P equals hp12t__adxor2_1.cdl 10N+2P, hp12t__adxor2_1.lvs.spice 10N+2P, hp12t__adxor2_1.pex.spice 10N+2P
PASS balance hp12t__ada211o_1: C(X) 2.302 fF, C(X_N) 2.303 fF, mismatch 0.1% (limit 3%)
PASS balance hp12t__ada21o_1: C(X) 2.058 fF, C(X_N) 2.065 fF, mismatch 0.3% (limit 3%)
PASS balance hp12t__ada22o_1: C(X) 2.145 fF, C(X_N) 2.137 fF, mismatch 0.4% (limit 3%)
PASS balance hp12t__adand2_1: C(X) 2.058 fF, C(X_N) 2.060 fF, mismatch 0.1% (limit 3%)
PASS balance hp12t__adand2_lvt_1: C(X) 2.070 fF, C(X_N) 2.071 fF, mismatch 0.1% (limit 3%)
PASS balance hp12t__adand2_lvt_sec_1: C(X) 3.187 fF, C(X_N) 3.189 fF, mismatch 0.1% (limit 3%)
PASS balance hp12t__adand2_sec_1: C(X) 3.176 fF, C(X_N) 3.179 fF, mismatch 0.1% (limit 3%)
PASS balance hp12t__adand3_1: C(X) 2.536 fF, C(X_N) 2.545 fF, mismatch 0.4% (limit 3%)
PASS balance hp12t__adbuf_1: C(X) 1.741 fF, C(X_N) 1.741 fF, mismatch 0.0% (limit 3%)
PASS balance hp12t__adbuf_2: C(X) 1.769 fF, C(X_N) 1.768 fF, mismatch 0.0% (limit 3%)
PASS balance hp12t__adbuf_4: C(X) 4.174 fF, C(X_N) 4.170 fF, mismatch 0.1% (limit 3%)
PASS balance hp12t__adbuf_lvt_1: C(X) 1.753 fF, C(X_N) 1.752 fF, mismatch 0.0% (limit 3%)
PASS balance hp12t__adbuf_lvt_sec_1: C(X) 2.268 fF, C(X_N) 2.278 fF, mismatch 0.4% (limit 3%)
PASS balance hp12t__adbuf_sec_1: C(X) 2.268 fF, C(X_N) 2.268 fF, mismatch 0.0% (limit 3%)
PASS balance hp12t__adbuf_sec_2: C(X) 2.143 fF, C(X_N) 2.141 fF, mismatch 0.1% (limit 3%)
PASS balance hp12t__ado21a_1: C(X) 2.342 fF, C(X_N) 2.348 fF, mismatch 0.3% (limit 3%)
PASS balance hp12t__ado22a_1: C(X) 2.469 fF, C(X_N) 2.476 fF, mismatch 0.3% (limit 3%)
PASS balance hp12t__ador2_1: C(X) 2.241 fF, C(X_N) 2.244 fF, mismatch 0.1% (limit 3%)
PASS balance hp12t__ador2_sec_1: C(X) 3.226 fF, C(X_N) 3.310 fF, mismatch 2.5% (limit 3%)
PASS balance hp12t__ador3_1: C(X) 2.736 fF, C(X_N) 2.737 fF, mismatch 0.1% (limit 3%)
PASS balance hp12t__adxor2_1: C(X) 3.479 fF, C(X_N) 3.468 fF, mismatch 0.3% (limit 3%)
PASS pipeline tests/pipeline.v: four-phase s2d-adbuf-adand2/adbuf-ador2 the seven release-2 gates and adxor2-d2s, the _sec path with DC0..DC3, 64 vectors
PASS coverage inv_buf: hp12t__inv_1
PASS coverage tie: hp12t__conb_1
PASS coverage tap: hp12t__tap_1
PASS coverage fill: hp12t__fill_1
PASS coverage decap: hp12t__decap_6
PASS coverage ad_buf: hp12t__adbuf_1
PASS coverage ad_and2: hp12t__adand2_1
PASS coverage ad_or2: hp12t__ador2_1
PASS coverage entry: hp12t__s2d_1
PASS coverage exit: hp12t__d2s_1
PASS coverage ad_and3: hp12t__adand3_1
PASS coverage ad_or3: hp12t__ador3_1
PASS coverage ad_ao21: hp12t__ada21o_1
PASS coverage ad_oa21: hp12t__ado21a_1
PASS coverage ad_ao22: hp12t__ada22o_1
PASS coverage ad_oa22: hp12t__ado22a_1
PASS coverage ad_ao211: hp12t__ada211o_1
PASS coverage ad_xor2: hp12t__adxor2_1
UNMET coverage full_adder: no cell (looked for hp12t__adfa_1 hp12t__admaj3_1+hp12t__adxor3_1)
PASS coverage hp12t__adbuf_1: _sec variant hp12t__adbuf_sec_1
PASS coverage hp12t__adbuf_lvt_1: _sec variant hp12t__adbuf_lvt_sec_1
PASS coverage hp12t__adbuf_2: _sec variant hp12t__adbuf_sec_2
UNMET coverage hp12t__adbuf_4: no _sec variant (hp12t__adbuf_sec_4)
PASS coverage hp12t__adand2_1: _sec variant hp12t__adand2_sec_1
PASS coverage hp12t__adand2_lvt_1: _sec variant hp12t__adand2_lvt_sec_1
PASS coverage hp12t__ador2_1: _sec variant hp12t__ador2_sec_1
UNMET coverage hp12t__adand3_1: no _sec variant (hp12t__adand3_sec_1)
UNMET coverage hp12t__ador3_1: no _sec variant (hp12t__ador3_sec_1)
UNMET coverage hp12t__ada21o_1: no _sec variant (hp12t__ada21o_sec_1)
UNMET coverage hp12t__ado21a_1: no _sec variant (hp12t__ado21a_sec_1)
UNMET coverage hp12t__ada22o_1: no _sec variant (hp12t__ada22o_sec_1)
UNMET coverage hp12t__ado22a_1: no _sec variant (hp12t__ado22a_sec_1)
UNMET coverage hp12t__ada211o_1: no _sec variant (hp12t__ada211o_sec_1)
UNMET coverage hp12t__adxor2_1: no _sec variant (hp12t__adxor2_sec_1)
PASS coverage hp12t__adbuf_sec_1: a _sec variant itself
PASS coverage hp12t__adand2_sec_1: a _sec variant itself
PASS coverage hp12t__ador2_sec_1: a _sec variant itself
PASS coverage hp12t__adbuf_lvt_sec_1: a _sec variant itself
PASS coverage hp12t__adand2_lvt_sec_1: a _sec variant itself
PASS coverage hp12t__adbuf_sec_2: a _sec variant itself
PASS lib hp12t_tt_025C_1v80.lib equals the regenerated one (22205 tokens)
PASS lib hp12t_ss_100C_1v60.lib equals the regenerated one (22205 tokens)
PASS lib hp12t_ff_n40C_1v95.lib equals the regenerated one (22205 tokens)
PASS sta hp12t_tt_025C_1v80.lib four-phase pipeline at T = 40 ns: worst setup slack 10.911 ns on 93 endpoints, worst hold slack 8.902 ns on 93
PASS sta hp12t_ss_100C_1v60.lib four-phase pipeline at T = 40 ns: worst setup slack 10.827 ns on 93 endpoints, worst hold slack 8.960 ns on 93
PASS sta hp12t_ff_n40C_1v95.lib four-phase pipeline at T = 40 ns: worst setup slack 12.238 ns on 93 endpoints, worst hold slack 8.852 ns on 93
PASS suite check_dies_silent: FAIL dies: exited 3
PASS suite check_exits_nonzero: FAIL liar: exited 1
PASS suite python_without_numpy: FAIL mi_known: exited 1: ModuleNotFoundError: No module named 'numpy'
PASS suite verdict_missing: PASS drc_magic mix mix=0 FAIL tap_continuity hp12t__tap_1: not run (no verdict in res/tap) suite wall time: 0 s; slowest checks:  0 figures not yet met (none.tx
PASS suite unmet_rules: PASS cdl views/hp12t.cdl: equal FAIL cdl views/hp12t.cdl: met: remove the row from unmet.txt UNMET lef hp12t_site: 3 lines differ FAIL badinput make_kit: not ru
PASS suite sta_no_clocks: FAIL sta hp12t_tt_025C_1v80.lib four-phase pipeline at T = 40 ns: worst setup slack 1000000043329398871556523614962693701632.000 ns on 0 endpoints, worst hold s
PASS suite drc_empty_output: FAIL drc_magic mix no count from Magic (/work/main/build/suite/mute/tree/build/drc_magic/mix/magic.log)
PASS suite kitxor_no_kit_cells: FAIL kitxor hp12t__inv_1 min_ratio=2.000 nearest= (limit 0.10, 0 kit cells)
PASS suite cdl_damaged: FAIL cdl views/hp12t.cdl: /work/main/build/suite/hp12t.cdl differs from the cells' CDL joined in build/views/hp12t.cdl (make views)
PASS suite flip_limit_past: FAIL flip_energy hp12t__d2s_1: rise 51 fJ > 50 at T = 1000 ns;
PASS suite flip_limit_inside: PASS flip_energy hp12t__d2s_1: every flip <= 50 fJ from VPWR (5 fF); rise 49 fJ at T = 1000 ns; fall 30 fJ at T = 1000 ns; rise 30 fJ at T = 40 ns; fall 30 fJ a
PASS suite sbox_kit_past: FAIL sbox_vs_kit present_sbox: 303 fJ per evaluation at 1 MHz, tt, every supply (PC 243 + VPWR 60) against the kit's 100 fJ (its cells' VPWR; input drivers not 
PASS suite sbox_kit_inside: PASS sbox_vs_kit present_sbox: 297 fJ per evaluation at 1 MHz, tt, every supply (PC 237 + VPWR 60) against the kit's 100 fJ (its cells' VPWR; input drivers not 
PASS suite release_refused: release refused: 1 figures not yet met (/work/main/build/suite/one_row.txt) exit 1
PASS suite release_packed: release hp12t-9.9: /work/main/build/suite/release/hp12t-9.9.tar.gz (35 cells: views, GDS, datasheets); 62 files
40 figures not yet met (tests/unmet.txt):
  residual_ff | hp12t__adxor2_1 | <= 0.75 V after reset | 0.794 V | the former high rail keeps about the pfet threshold: a _sec variant (issue 27)
  residual_ff | hp12t__adand3_1 | <= 0.75 V after reset | 0.756 V | the former high rail keeps about the pfet threshold: a _sec variant (issue 27)
  residual_ff | hp12t__ador3_1 | <= 0.75 V after reset | 0.758 V | the former high rail keeps about the pfet threshold: a _sec variant (issue 27)
  residual_ff | hp12t__ada21o_1 | <= 0.75 V after reset | 0.774 V | the former high rail keeps about the pfet threshold: a _sec variant (issue 27)
  residual_ff | hp12t__ado21a_1 | <= 0.75 V after reset | 0.778 V | the former high rail keeps about the pfet threshold: a _sec variant (issue 27)
  residual_ff | hp12t__ada22o_1 | <= 0.75 V after reset | 0.779 V | the former high rail keeps about the pfet threshold: a _sec variant (issue 27)
  residual_ff | hp12t__ado22a_1 | <= 0.75 V after reset | 0.778 V | the former high rail keeps about the pfet threshold: a _sec variant (issue 27)
  residual_ff | hp12t__ada211o_1 | <= 0.75 V after reset | 0.779 V | the former high rail keeps about the pfet threshold: a _sec variant (issue 27)
  residual_sf | hp12t__adbuf_1 | <= 0.75 V after reset | 0.765 V | the former high rail keeps about the pfet threshold: a _sec variant (issue 27)
  residual_sf | hp12t__adand2_1 | <= 0.75 V after reset | 0.777 V | the former high rail keeps about the pfet threshold: a _sec variant (issue 27)
  residual_sf | hp12t__adxor2_1 | <= 0.75 V after reset | 0.839 V | the former high rail keeps about the pfet threshold: a _sec variant (issue 27)
  residual_sf | hp12t__s2d_1 | <= 0.75 V after reset | 0.762 V | the former high rail keeps about the pfet threshold: a _sec variant (issue 27)
  residual_sf | hp12t__adand3_1 | <= 0.75 V after reset | 0.778 V | the former high rail keeps about the pfet threshold: a _sec variant (issue 27)
  residual_sf | hp12t__ador3_1 | <= 0.75 V after reset | 0.774 V | the former high rail keeps about the pfet threshold: a _sec variant (issue 27)
  residual_sf | hp12t__ada21o_1 | <= 0.75 V after reset | 0.793 V | the former high rail keeps about the pfet threshold: a _sec variant (issue 27)
  residual_sf | hp12t__ado21a_1 | <= 0.75 V after reset | 0.806 V | the former high rail keeps about the pfet threshold: a _sec variant (issue 27)
  residual_sf | hp12t__ada22o_1 | <= 0.75 V after reset | 0.791 V | the former high rail keeps about the pfet threshold: a _sec variant (issue 27)
  residual_sf | hp12t__ado22a_1 | <= 0.75 V after reset | 0.798 V | the former high rail keeps about the pfet threshold: a _sec variant (issue 27)
  residual_sf | hp12t__ada211o_1 | <= 0.75 V after reset | 0.809 V | the former high rail keeps about the pfet threshold: a _sec variant (issue 27)
  trise_tt | hp12t__adand2_1 | <= 0.05 | 0.2611 | the rail that repeats starts from the residual charge: a _sec variant (issue 27)
  trise_tt | hp12t__adand2_lvt_1 | <= 0.05 | 0.1634 | the rail that repeats starts from the residual charge: a _sec variant (issue 27)
  trise_tt | hp12t__ador2_1 | <= 0.05 | 0.2404 | the rail that repeats starts from the residual charge: a _sec variant (issue 27)
  trise_tt | hp12t__adand3_1 | <= 0.05 | 0.3652 | the rail that repeats starts from the residual charge: a _sec variant (issue 27)
  trise_tt | hp12t__ador3_1 | <= 0.05 | 0.3137 | the rail that repeats starts from the residual charge: a _sec variant (issue 27)
  trise_tt | hp12t__ada21o_1 | <= 0.05 | 0.0890 | the rail that repeats starts from the residual charge: a _sec variant (issue 27)
  trise_tt | hp12t__ado21a_1 | <= 0.05 | 0.1208 | the rail that repeats starts from the residual charge: a _sec variant (issue 27)
  trise_tt | hp12t__ada22o_1 | <= 0.05 | 0.0876 | the rail that repeats starts from the residual charge: a _sec variant (issue 27)
  trise_tt | hp12t__ado22a_1 | <= 0.05 | 0.0697 | the rail that repeats starts from the residual charge: a _sec variant (issue 27)
  trise_tt | hp12t__ada211o_1 | <= 0.05 | 0.2717 | the rail that repeats starts from the residual charge: a _sec variant (issue 27)
  coverage | full_adder | a cell (SPEC: next release) | none | a compact layout scheme for the 12-nfet majority (issue 27)
  coverage | hp12t__adbuf_4 | a _sec variant | none | fits in 30 sites; not built yet
  coverage | hp12t__adand3_1 | a _sec variant | none | the two-row layout scheme: the slot scheme leaves no room within LU.2 (issue 27)
  coverage | hp12t__ador3_1 | a _sec variant | none | the two-row layout scheme: the slot scheme leaves no room within LU.2 (issue 27)
  coverage | hp12t__ada21o_1 | a _sec variant | none | the two-row layout scheme: the slot scheme leaves no room within LU.2 (issue 27)
  coverage | hp12t__ado21a_1 | a _sec variant | none | the two-row layout scheme: the slot scheme leaves no room within LU.2 (issue 27)
  coverage | hp12t__ada22o_1 | a _sec variant | none | the two-row layout scheme: the slot scheme leaves no room within LU.2 (issue 27)
  coverage | hp12t__ado22a_1 | a _sec variant | none | the two-row layout scheme: the slot scheme leaves no room within LU.2 (issue 27)
  coverage | hp12t__ada211o_1 | a _sec variant | none | the two-row layout scheme: the slot scheme leaves no room within LU.2 (issue 27)
  coverage | hp12t__adxor2_1 | a _sec variant | none | the two-row layout scheme: the slot scheme leaves no room within LU.2 (issue 27)
  energy_sec | hp12t__adand2_lvt_sec_1 | pair NED <= 0.10 (1 MHz, 5 fF) | 0.1065 | VPWR counted (issue 20): the gate's wells take +-0.4 fJ a cycle of coupling charge from the input rails' edges, and the one-period window holds the next input's rise: a window that depends on the pair alone (issue 21)
715 passed, 0 failed
```
