* itadeg output common-mode feedback

.subckt itadeg_cmfb VDD VSS OUTP OUTN VCMFB MID VBP ENB

* sense resistors, 100 kohm each, so the ADC load sees 10k || 100k per side
* each a string of nine 43u units (387u in all), as the array draws them
xrs11 OUTP rs1_1 VSS rppd w=1u l=43u
xrs12 rs1_1 rs1_2 VSS rppd w=1u l=43u
xrs13 rs1_2 rs1_3 VSS rppd w=1u l=43u
xrs14 rs1_3 rs1_4 VSS rppd w=1u l=43u
xrs15 rs1_4 rs1_5 VSS rppd w=1u l=43u
xrs16 rs1_5 rs1_6 VSS rppd w=1u l=43u
xrs17 rs1_6 rs1_7 VSS rppd w=1u l=43u
xrs18 rs1_7 rs1_8 VSS rppd w=1u l=43u
xrs19 rs1_8 CMS VSS rppd w=1u l=43u

xrs21 OUTN rs2_1 VSS rppd w=1u l=43u
xrs22 rs2_1 rs2_2 VSS rppd w=1u l=43u
xrs23 rs2_2 rs2_3 VSS rppd w=1u l=43u
xrs24 rs2_3 rs2_4 VSS rppd w=1u l=43u
xrs25 rs2_4 rs2_5 VSS rppd w=1u l=43u
xrs26 rs2_5 rs2_6 VSS rppd w=1u l=43u
xrs27 rs2_6 rs2_7 VSS rppd w=1u l=43u
xrs28 rs2_7 rs2_8 VSS rppd w=1u l=43u
xrs29 rs2_8 CMS VSS rppd w=1u l=43u

* bypass across the sense resistors, 0.6 pF each, four times the pair's gate load
xcs1 OUTP CMS cap_cmim w=20u l=20u
xcs2 OUTN CMS cap_cmim w=20u l=20u

* divider switch, open when EN is low
xmsw DTOP ENB VDD VDD sg13_hv_pmos w=10u l=0.5u

* VCMREF divider, 20 units over 9 units gives 0.310 VDD, about 10 uA (11.4 kohm units)
xrd01 DTOP rd1 VSS rppd w=1u l=44u
xrd02 rd1 rd2 VSS rppd w=1u l=44u
xrd03 rd2 rd3 VSS rppd w=1u l=44u
xrd04 rd3 rd4 VSS rppd w=1u l=44u
xrd05 rd4 rd5 VSS rppd w=1u l=44u
xrd06 rd5 rd6 VSS rppd w=1u l=44u
xrd07 rd6 rd7 VSS rppd w=1u l=44u
xrd08 rd7 rd8 VSS rppd w=1u l=44u
xrd09 rd8 rd9 VSS rppd w=1u l=44u
xrd10 rd9 rd10 VSS rppd w=1u l=44u
xrd11 rd10 rd11 VSS rppd w=1u l=44u
xrd12 rd11 rd12 VSS rppd w=1u l=44u
xrd13 rd12 rd13 VSS rppd w=1u l=44u
xrd14 rd13 rd14 VSS rppd w=1u l=44u
xrd15 rd14 rd15 VSS rppd w=1u l=44u
xrd16 rd15 rd16 VSS rppd w=1u l=44u
xrd17 rd16 rd17 VSS rppd w=1u l=44u
xrd18 rd17 rd18 VSS rppd w=1u l=44u
xrd19 rd18 rd19 VSS rppd w=1u l=44u
xrd20 rd19 VCMREF VSS rppd w=1u l=44u
xrd21 VCMREF rd21 VSS rppd w=1u l=44u
xrd22 rd21 rd22 VSS rppd w=1u l=44u
xrd23 rd22 rd23 VSS rppd w=1u l=44u
xrd24 rd23 rd24 VSS rppd w=1u l=44u
xrd25 rd24 rd25 VSS rppd w=1u l=44u
xrd26 rd25 rd26 VSS rppd w=1u l=44u
xrd27 rd26 rd27 VSS rppd w=1u l=44u
xrd28 rd27 rd28 VSS rppd w=1u l=44u
xrd29 rd28 VSS VSS rppd w=1u l=44u

* tail, 20 uA (2 bias units)
xmct TAIL VBP VDD VDD sg13_hv_pmos w=40u l=2u ng=2

* sense pair, body on the tail
* 40 um2 each keeps the pair's offset near 1 mV
xmc1 DM CMS TAIL TAIL sg13_hv_pmos w=20u l=2u ng=2
xmc2 VCMFB VCMREF TAIL TAIL sg13_hv_pmos w=20u l=2u ng=2

* mirror load, so the pair gives VCMFB no current at balance
* strongly inverted, so its gm and its share of the offset are 0.6 of the pair's
xmn1 DM DM VSS VSS sg13_hv_nmos w=4u l=4u
xmn2 VCMFB DM VSS VSS sg13_hv_nmos w=4u l=4u

* load resistor to the replica, 9 squares (2.3 kohm, near 1/gm of MR)
* it doubles the gain of a plain mirror load and keeps the VCMFB pole above the 9 MHz crossover
xrl VCMFB VR VSS rppd w=1u l=9u

* replica of the G balance, six PMOS units into a copy of M6C
* VCMFB rests at VR, so M6C carries M8 less M5 at every corner without help from the loop
xmrp VR VBP VDD VDD sg13_hv_pmos w=120u l=2u ng=6
xmr VR VR VSS VSS sg13_hv_nmos w=72u l=4u ng=6

* loop compensation at the R2 midpoint, which carries the common mode only
* 5.4 pF behind the R2 halves gives a zero near 5.5 MHz, below the 9 MHz crossover, and leaves O unloaded
xcm MID VSS cap_cmim w=60u l=60u

.ends itadeg_cmfb
