v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @wnmos=2u @lnmos=1u @wpmos=2u @lpmos=1u @symname wnmos=@wnmos lnmos=@lnmos wpmos=@wpmos lpmos=@lpmos"
template="name=x1 wnmos=2u lnmos=1u wpmos=2u lpmos=1u"
}
V {}
S {}
E {}
L 4 -40 0 -10 0 {}
L 4 -10 -15 -10 15 {}
L 4 -4 -15 -4 -3 {}
L 4 -4 3 -4 15 {}
L 4 -4 -9 0 -9 {}
L 4 -4 9 0 9 {}
L 4 0 -40 0 -9 {}
L 4 0 9 0 40 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=A dir=in}
B 5 -2.5 -42.5 2.5 -37.5 {name=VDD dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=VSS dir=inout}
T {@name} -38 -36 0 0 0.15 0.15 {}
T {@wpmos / @lpmos
@wnmos / @lnmos} 6 -30 0 0 0.1 0.1 {}
