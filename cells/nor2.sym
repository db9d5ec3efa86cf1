v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @wnmos=0.5u @lnmos=0.13u @wpmos=2u @lpmos=0.13u @symname wnmos=@wnmos lnmos=@lnmos wpmos=@wpmos lpmos=@lpmos"
template="name=x1 wnmos=0.5u lnmos=0.13u wpmos=2u lpmos=0.13u"
}
V {}
S {}
E {}
L 4 -40 -20 -16 -20 {}
L 4 -40 20 -16 20 {}
L 4 -20.1 -20 -15.4 -10 {}
L 4 -15.4 -10 -14.0 0 {}
L 4 -14.0 0 -15.4 10 {}
L 4 -15.4 10 -20.1 20 {}
L 4 -20 -20 5 -18 {}
L 4 5 -18 20 -11 {}
L 4 20 -11 30 0 {}
L 4 -20 20 5 18 {}
L 4 5 18 20 11 {}
L 4 20 11 30 0 {}
L 4 40.0 0.0 38.5 3.5 {}
L 4 38.5 3.5 35.0 5.0 {}
L 4 35.0 5.0 31.5 3.5 {}
L 4 31.5 3.5 30.0 0.0 {}
L 4 30.0 0.0 31.5 -3.5 {}
L 4 31.5 -3.5 35.0 -5.0 {}
L 4 35.0 -5.0 38.5 -3.5 {}
L 4 38.5 -3.5 40.0 -0.0 {}
L 4 40 0 50 0 {}
L 4 0 -40 0 -19 {}
L 4 0 19 0 40 {}
B 5 -42.5 -22.5 -37.5 -17.5 {name=A dir=in}
B 5 -42.5 17.5 -37.5 22.5 {name=B dir=in}
B 5 47.5 -2.5 52.5 2.5 {name=Y dir=out}
B 5 -2.5 -42.5 2.5 -37.5 {name=VDD dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=VSS dir=inout}
T {@name} -38 -40 0 0 0.15 0.15 {}
T {A} -36 -32 0 0 0.1 0.1 {}
T {B} -36 22 0 0 0.1 0.1 {}
T {@wpmos / @lpmos
@wnmos / @lnmos} 6 -36 0 0 0.1 0.1 {}
