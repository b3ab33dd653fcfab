* itadeg output followers

.subckt itadeg_output VDD VSS OP ON OUTP OUTN VBN ENB

* followers in isolated p-wells with body on source, 200 uA, gm near 2 mS
xmf1 VDD OP OUTP OUTP sg13_hv_nmos w=150u l=1u ng=15
xmf2 VDD ON OUTN OUTN sg13_hv_nmos w=150u l=1u ng=15

* isolation boxes, n-well ring on VDD
xiso1 OUTP VDD VSS isolbox w=30u l=16u
xiso2 OUTN VDD VSS isolbox w=30u l=16u

* sinks, 200 uA (20 bias units)
xmf3 OUTP VBN VSS VSS sg13_hv_nmos w=120u l=2u ng=10
xmf4 OUTN VBN VSS VSS sg13_hv_nmos w=120u l=2u ng=10

* power-down clamps, a defined low level for the ADC
xsoutp OUTP ENB VSS VSS sg13_hv_nmos w=2u l=0.5u
xsoutn OUTN ENB VSS VSS sg13_hv_nmos w=2u l=0.5u

.ends itadeg_output
