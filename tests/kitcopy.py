# KLayout (pya) batch, planted fault only: write the kit's inverter under a library name
# into build/faults so that tests/kitxor.py must find it.  -rd kit=KIT.gds -rd out=FILE.gds
import pya
l = pya.Layout(); l.read(kit)
c = l.cell("sky130_fd_sc_hd__inv_1"); c.name = "hp12t__kitcopy"
o = pya.SaveLayoutOptions(); o.select_cell(c.cell_index()); l.write(out, o)
