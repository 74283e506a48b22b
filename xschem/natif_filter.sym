v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -60 -6 0 0 0.3 0.3 {}
T {@name} 100 -110 0 0 0.2 0.2 {}
T {1.00 MHz SC bandpass, Q 5, fclk 10.24 MHz} -110 70 0 0 0.15 0.15 {}
L 4 -110 -90 110 -90 {}
L 4 -110 90 110 90 {}
L 4 -110 -90 -110 90 {}
L 4 110 -90 110 90 {}
B 5 -132.5 -62.5 -127.5 -57.5 {name=inp dir=in}
L 4 -130 -60 -110 -60 {}
T {inp} -105 -64 0 0 0.2 0.2 {}
B 5 -132.5 -32.5 -127.5 -27.5 {name=inn dir=in}
L 4 -130 -30 -110 -30 {}
T {inn} -105 -34 0 0 0.2 0.2 {}
B 5 127.5 -62.5 132.5 -57.5 {name=outp dir=out}
L 4 110 -60 130 -60 {}
T {outp} 105 -64 0 1 0.2 0.2 {}
B 5 127.5 -32.5 132.5 -27.5 {name=outn dir=out}
L 4 110 -30 130 -30 {}
T {outn} 105 -34 0 1 0.2 0.2 {}
B 5 -132.5 27.5 -127.5 32.5 {name=clk dir=in}
L 4 -130 30 -110 30 {}
T {clk} -105 26 0 0 0.2 0.2 {}
B 5 -132.5 57.5 -127.5 62.5 {name=iref dir=in}
L 4 -130 60 -110 60 {}
T {iref} -105 56 0 0 0.2 0.2 {}
B 5 -2.5 -112.5 2.5 -107.5 {name=vdd dir=inout}
L 4 0 -110 0 -90 {}
T {vdd} 4 -86 0 0 0.2 0.2 {}
B 5 -2.5 107.5 2.5 112.5 {name=vss dir=inout}
L 4 0 90 0 110 {}
T {vss} 4 76 0 0 0.2 0.2 {}
