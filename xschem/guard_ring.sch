v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Guard ring} -160 -100 0 0 0.5 0.5 {}
T {A closed ring of substrate or well taps. The kit's ptap1 and ntap1 are wires
for LVS, so the ring holds no device and its only port is the tap net.} -160 -60 0 0 0.3 0.3 {}
C {iopin.sym} -140 20 0 0 {name=p1 lab=TAP}
