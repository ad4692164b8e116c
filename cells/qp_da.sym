v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 100 -80 100 80 {}
L 4 100 80 -100 80 {}
L 4 -100 80 -100 -80 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 20 -100 20 {}
L 4 -120 40 -100 40 {}
L 4 100 20 120 20 {}
L 4 100 40 120 40 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=VDD dir=inout}
B 5 -122.5 -42.5 -117.5 -37.5 {name=VSS dir=inout}
B 5 -122.5 17.5 -117.5 22.5 {name=INP dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=INN dir=in}
B 5 117.5 17.5 122.5 22.5 {name=OUTP dir=out}
B 5 117.5 37.5 122.5 42.5 {name=OUTN dir=out}
T {VDD} -95 -66 0 0 0.2 0.2 {}
T {VSS} -95 -46 0 0 0.2 0.2 {}
T {INP} -95 14 0 0 0.2 0.2 {}
T {INN} -95 34 0 0 0.2 0.2 {}
T {OUTP} 95 14 0 1 0.2 0.2 {}
T {OUTN} 95 34 0 1 0.2 0.2 {}
T {@symname} -40 -20 0 0 0.3 0.3 {}
T {@name} 100 -100 0 1 0.2 0.2 {}
