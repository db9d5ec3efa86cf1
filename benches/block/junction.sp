junction  --  junction areas that the kit gives a schematic device
* ==============================================================================
* junction.sp  --  source and drain junctions of a schematic MOS
* ==============================================================================
* Schematics leave as and ad at 0, and the kit's sg13_lv_nmos computes them
* from its z1 and z2 extensions. This prints what the PSP instance received.

XM1 d g 0 0 sg13_lv_nmos w=20u l=0.5u ng=4 m=1
VD  d 0 0.6
VG  g 0 0.6

.control
op
print @n.xm1.nsg13_lv_nmos[as] @n.xm1.nsg13_lv_nmos[ad] @n.xm1.nsg13_lv_nmos[ps] @n.xm1.nsg13_lv_nmos[pd]
.endc
.end
