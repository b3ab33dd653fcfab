* itadeg bias

.subckt itadeg_bias VDD VSS EN ENI ENB VBN VBP VBN2 VBN3 VBNF

* weak pull-down, so an open EN disables the amplifier
xmpd EN VDD VSS VSS sg13_hv_nmos w=0.5u l=40u

* Schmitt trigger on EN
* The input devices are long, so at VIL the NMOS side passes only a fraction of a microamp at 105 C.
* MN3 against MN1 sets the rising threshold, MP3 against MP1 the falling one.
xmsp1 SP EN VDD VDD sg13_hv_pmos w=1u l=8u
xmsp2 SCH EN SP VDD sg13_hv_pmos w=1u l=8u
xmsn2 SCH EN SN VSS sg13_hv_nmos w=1u l=20u
xmsn1 SN EN VSS VSS sg13_hv_nmos w=1u l=20u
xmsp3 SP SCH VSS VDD sg13_hv_pmos w=1u l=8u
xmsn3 SN SCH VDD VSS sg13_hv_nmos w=1u l=40u

* enable lines
* static gates, sized only to drive the switch gates within tens of ns
xmb1 ENI SCH VDD VDD sg13_hv_pmos w=2u l=0.5u
xmb2 ENI SCH VSS VSS sg13_hv_nmos w=1u l=0.5u
xmi1 ENB ENI VDD VDD sg13_hv_pmos w=2u l=0.5u
xmi2 ENB ENI VSS VSS sg13_hv_nmos w=1u l=0.5u

* constant-gm core
* unit device equals the 10 uA sink of every block, so VBN needs no mirror
xmn1 VBN VBN VSS VSS sg13_hv_nmos w=6u l=2u
* four units give gm of the unit device near 1/RB
xmn2 VBP VBN SB VSS sg13_hv_nmos w=24u l=2u ng=4
* 48 squares (12.5 kohm) set 10 uA at typical, body effect of xmn2 included
xrb SB VSS VSS rppd w=1u l=48u
* VBP unit equals the 10 uA source of every block
xmp1 VBN VBP VDD VDD sg13_hv_pmos w=20u l=2u
xmp2 VBP VBP VDD VDD sg13_hv_pmos w=20u l=2u

* cascode bias replicas
* 10 uA VBP units feed the replica diodes
xmp3 VBN2 VBP VDD VDD sg13_hv_pmos w=20u l=2u
xmp4 VBN3 VBP VDD VDD sg13_hv_pmos w=20u l=2u
* diodes at the density and length of M3 (2 uA/um) and M7 (1 uA/um), so F and G equal the drop on RC
xmn3 VBN2 VBN2 S2 VSS sg13_hv_nmos w=5u l=1u
xmn4 VBN3 VBN3 S3 VSS sg13_hv_nmos w=10u l=1u
* 219 squares (57 kohm) put F at 0.56 V, and I*RC scales with the sink overdrive
xrc2 S2 VSS VSS rppd w=1u l=219u
* 239 squares (62 kohm) put G at 0.60 V
xrc3 S3 VSS VSS rppd w=1u l=239u

* fold sink line
* M4, and M6 behind its filter, take a diode of their own, because G and OUT coupled into a
* shared VBN and closed a positive loop around the follower pair's common mode
xmp5 VBNF VBP VDD VDD sg13_hv_pmos w=40u l=2u ng=2
* two units at 20 uA halve the line impedance against the M4 gates
xmn5 VBNF VBNF VSS VSS sg13_hv_nmos w=12u l=2u ng=2

* start-up
* the sensor sinks several times the load current once VBN is up, so ST drops to about 10 mV
xms1 ST VBN VSS VSS sg13_hv_nmos w=6u l=2u
* long load, about 1 uA, off while disabled
xms2 ST ENB VDD VDD sg13_hv_pmos w=0.5u l=40u
xms3 ST ENB VSS VSS sg13_hv_nmos w=1u l=0.5u
* injector pulls VBP down while ST is high
xms4 VBP ST VSS VSS sg13_hv_nmos w=1u l=1u

* power-down switches
xmd1 VBN ENB VSS VSS sg13_hv_nmos w=1u l=0.5u
xmd2 VBN2 ENB VSS VSS sg13_hv_nmos w=1u l=0.5u
xmd3 VBN3 ENB VSS VSS sg13_hv_nmos w=1u l=0.5u
xmd5 VBNF ENB VSS VSS sg13_hv_nmos w=1u l=0.5u
xmd4 VBP ENI VDD VDD sg13_hv_pmos w=2u l=0.5u

* estimated wire loads
cwvbn VBN VSS 50f
cwvbp VBP VSS 50f
cwvbn2 VBN2 VSS 50f
cwvbn3 VBN3 VSS 50f
cwvbnf VBNF VSS 50f

.ends itadeg_bias
