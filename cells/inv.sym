v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @wnmos=0.5u @lnmos=0.13u @ngnmos=1 @wpmos=1u @lpmos=0.13u @ngpmos=1 @symname wnmos=@wnmos lnmos=@lnmos ngnmos=@ngnmos wpmos=@wpmos lpmos=@lpmos ngpmos=@ngpmos"
template="name=x1 wnmos=0.5u lnmos=0.13u ngnmos=1 wpmos=1u lpmos=0.13u ngpmos=1"
}
V {}
S {}
E {}
L 4 -40 0 -20 0 {}
L 4 -20 -20 -20 20 {}
L 4 -20 -20 15 0 {}
L 4 -20 20 15 0 {}
L 4 25.0 0.0 23.5 3.5 {}
L 4 23.5 3.5 20.0 5.0 {}
L 4 20.0 5.0 16.5 3.5 {}
L 4 16.5 3.5 15.0 0.0 {}
L 4 15.0 0.0 16.5 -3.5 {}
L 4 16.5 -3.5 20.0 -5.0 {}
L 4 20.0 -5.0 23.5 -3.5 {}
L 4 23.5 -3.5 25.0 -0.0 {}
L 4 25 0 40 0 {}
L 4 0 -40 0 -9 {}
L 4 0 9 0 40 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=A dir=in}
B 5 37.5 -2.5 42.5 2.5 {name=Y dir=out}
B 5 -2.5 -42.5 2.5 -37.5 {name=VDD dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=VSS dir=inout}
T {@name} -38 -36 0 0 0.15 0.15 {}
T {@wpmos / @lpmos
@wnmos / @lnmos} 6 -36 0 0 0.1 0.1 {}
