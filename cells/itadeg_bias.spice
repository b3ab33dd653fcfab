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
* two units of 24 squares at the centre of the resistor array
xrb1 SB rb1 VSS rppd w=1u l=24u
xrb2 rb1 VSS VSS rppd w=1u l=24u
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
* ten units of 21.9 squares, interleaved with RC3 about RB
xrc2_1 S2 rc2_1 VSS rppd w=1u l=21.9u
xrc2_2 rc2_1 rc2_2 VSS rppd w=1u l=21.9u
xrc2_3 rc2_2 rc2_3 VSS rppd w=1u l=21.9u
xrc2_4 rc2_3 rc2_4 VSS rppd w=1u l=21.9u
xrc2_5 rc2_4 rc2_5 VSS rppd w=1u l=21.9u
xrc2_6 rc2_5 rc2_6 VSS rppd w=1u l=21.9u
xrc2_7 rc2_6 rc2_7 VSS rppd w=1u l=21.9u
xrc2_8 rc2_7 rc2_8 VSS rppd w=1u l=21.9u
xrc2_9 rc2_8 rc2_9 VSS rppd w=1u l=21.9u
xrc2_10 rc2_9 VSS VSS rppd w=1u l=21.9u
* 239 squares (62 kohm) put G at 0.60 V, ten units of 23.9 squares
xrc3_1 S3 rc3_1 VSS rppd w=1u l=23.9u
xrc3_2 rc3_1 rc3_2 VSS rppd w=1u l=23.9u
xrc3_3 rc3_2 rc3_3 VSS rppd w=1u l=23.9u
xrc3_4 rc3_3 rc3_4 VSS rppd w=1u l=23.9u
xrc3_5 rc3_4 rc3_5 VSS rppd w=1u l=23.9u
xrc3_6 rc3_5 rc3_6 VSS rppd w=1u l=23.9u
xrc3_7 rc3_6 rc3_7 VSS rppd w=1u l=23.9u
xrc3_8 rc3_7 rc3_8 VSS rppd w=1u l=23.9u
xrc3_9 rc3_8 rc3_9 VSS rppd w=1u l=23.9u
xrc3_10 rc3_9 VSS VSS rppd w=1u l=23.9u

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

.ends itadeg_bias
