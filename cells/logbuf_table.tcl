# ==============================================================================
# logbuf_table.tcl  --  device table of the two-inverter logic buffer
# ==============================================================================

# Usage: tclsh scripts/gen_sch.tcl cells/logbuf_table.tcl cells/logbuf.sch

set banner  "logbuf.sch  --  two-inverter logic buffer"
set columns 2
set pins {ipin A  opin Y  iopin VDD  iopin VSS}
set devices {
    {pmos M1 {mid A VDD VDD} {w=1u   l=0.13u ng=1} "input stage: minimum-size load on the bridge node, P/N 2 for mid threshold"}
    {nmos M2 {mid A VSS VSS} {w=0.5u l=0.13u ng=1} "input stage: minimum-size load on the bridge node, P/N 2 for mid threshold"}
    {pmos M3 {Y mid VDD VDD} {w=4u   l=0.13u ng=2} "output stage: 4x taper, sized for a few tgate gates or a port"}
    {nmos M4 {Y mid VSS VSS} {w=2u   l=0.13u ng=1} "output stage: 4x taper, sized for a few tgate gates or a port"}
}
