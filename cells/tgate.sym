v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @wnmos=6u @lnmos=0.5u @wpmos=12u @lpmos=0.5u @symname wnmos=@wnmos lnmos=@lnmos wpmos=@wpmos lpmos=@lpmos"
template="name=x1 wnmos=6u lnmos=0.5u wpmos=12u lpmos=0.5u"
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
L 4 -10 -30 -10 -10 {}
L 4 -10 -30 -20 -30 {}
L 4 -10 10 -10 30 {}
L 4 -10 30 -20 30 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=A dir=inout}
B 5 37.5 -2.5 42.5 2.5 {name=B dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=EN dir=in}
B 5 -2.5 -42.5 2.5 -37.5 {name=ENB dir=in}
B 5 -22.5 -32.5 -17.5 -27.5 {name=VDD dir=inout}
B 5 -22.5 27.5 -17.5 32.5 {name=VSS dir=inout}
T {@symname} -15 -6 0 0 0.15 0.15 {}
T {@name} 25 -25 0 0 0.2 0.2 {}
T {A} -38 -14 0 0 0.12 0.12 {}
T {B} 30 -14 0 0 0.12 0.12 {}
T {EN} 4 28 0 0 0.12 0.12 {}
T {ENB} 4 -38 0 0 0.12 0.12 {}
T {VDD} -38 -40 0 0 0.1 0.1 {}
T {VSS} -38 34 0 0 0.1 0.1 {}
