.subckt kw_ifamp VDD VSS INP INN OUTP OUTN IB1 IB2 FAST
x1 VDD VSS INP INN MIDP MIDN IB1 FAST kw_if1
* wire estimate between the stages
cw_midp MIDP VSS 20f
cw_midn MIDN VSS 20f
x2 VDD VSS MIDP MIDN OUTP OUTN IB2 FAST kw_if2
.ends kw_ifamp
