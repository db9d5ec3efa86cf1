v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @wnmos=0.5u @lnmos=0.13u @wpmos=1.2u @lpmos=0.13u @symname wnmos=@wnmos lnmos=@lnmos wpmos=@wpmos lpmos=@lpmos"
template="name=x1 wnmos=0.5u lnmos=0.13u wpmos=1.2u lpmos=0.13u"
}
V {}
S {}
E {}
L 4 -40 0 -20 0 {}
L 4 20 0 40 0 {}
L 4 -20 -10 20 -10 {}
L 4 -20 10 20 10 {}
L 4 -20 -10 -20 10 {}
L 4 20 -10 20 10 {}
L 4 0 -40 0 -10 {}
L 4 0 10 0 40 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=A dir=in}
B 5 37.5 -2.5 42.5 2.5 {name=Y dir=out}
B 5 -2.5 -42.5 2.5 -37.5 {name=VDD dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=VSS dir=inout}
T {on} -7 -6 0 0 0.15 0.15 {}
T {@name} -38 -36 0 0 0.15 0.15 {}
T {@wpmos / @lpmos
@wnmos / @lnmos} 6 -36 0 0 0.1 0.1 {}
