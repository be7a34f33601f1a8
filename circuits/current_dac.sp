* CURRENT DAC
.subckt current_dac b0 b1 b2 b3 b4 b5 b6 b7 vbp vbc iout vdd vss

* BIT INVERTERS
xinv0_n bn0 b0 vss vss sg13_lv_nmos w=0.3u l=0.13u ; minimum logic inverter, static bit
xinv0_p bn0 b0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; minimum logic inverter, static bit
xinv1_n bn1 b1 vss vss sg13_lv_nmos w=0.3u l=0.13u ; minimum logic inverter, static bit
xinv1_p bn1 b1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; minimum logic inverter, static bit
xinv2_n bn2 b2 vss vss sg13_lv_nmos w=0.3u l=0.13u ; minimum logic inverter, static bit
xinv2_p bn2 b2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; minimum logic inverter, static bit
xinv3_n bn3 b3 vss vss sg13_lv_nmos w=0.3u l=0.13u ; minimum logic inverter, static bit
xinv3_p bn3 b3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; minimum logic inverter, static bit
xinv4_n bn4 b4 vss vss sg13_lv_nmos w=0.3u l=0.13u ; minimum logic inverter, static bit
xinv4_p bn4 b4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; minimum logic inverter, static bit
xinv5_n bn5 b5 vss vss sg13_lv_nmos w=0.3u l=0.13u ; minimum logic inverter, static bit
xinv5_p bn5 b5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; minimum logic inverter, static bit
xinv6_n bn6 b6 vss vss sg13_lv_nmos w=0.3u l=0.13u ; minimum logic inverter, static bit
xinv6_p bn6 b6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; minimum logic inverter, static bit
xinv7_n bn7 b7 vss vss sg13_lv_nmos w=0.3u l=0.13u ; minimum logic inverter, static bit
xinv7_p bn7 b7 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; minimum logic inverter, static bit

* BASE, 96 UNITS ALWAYS ON
* 96 rather than 64 units, so code 255 keeps 27 % of the code-0 ramp. The longer
* ramp at the top code gives the positive supply slope that offsets the logic stages.
xbase_src base_mid vbp vdd vdd sg13_lv_pmos w=76.8u l=3u ng=96 ; 96 units of 0.8/3 um, 2.4 um2 each for 1.4 % unit matching
xbase_cas base_sw vbc base_mid vdd sg13_lv_pmos w=144u l=0.5u ng=96 ; 96 cascode units of 1.5/0.5 um, low overdrive for headroom
xbase_sw iout vss base_sw vdd sg13_lv_pmos w=28.8u l=0.13u ng=96 ; held on, same drop as a switched unit

* BINARY UNITS
* Each bit is one instance per device with ng equal to its weight, so the fingers of a
* bit share nodes and the bit takes one mismatch draw scaled by its area.
xsrc0 mid0 vbp vdd vdd sg13_lv_pmos w=0.8u l=3u ng=1 ; 1 unit
xcas0 sw0 vbc mid0 vdd sg13_lv_pmos w=1.5u l=0.5u ng=1 ; 1 cascode unit
xsw0 iout bn0 sw0 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; 1 switch unit, drop under 2 mV
xsrc1 mid1 vbp vdd vdd sg13_lv_pmos w=1.6u l=3u ng=2 ; 2 units
xcas1 sw1 vbc mid1 vdd sg13_lv_pmos w=3u l=0.5u ng=2 ; 2 cascode units
xsw1 iout bn1 sw1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=2 ; 2 switch units
xsrc2 mid2 vbp vdd vdd sg13_lv_pmos w=3.2u l=3u ng=4 ; 4 units
xcas2 sw2 vbc mid2 vdd sg13_lv_pmos w=6u l=0.5u ng=4 ; 4 cascode units
xsw2 iout bn2 sw2 vdd sg13_lv_pmos w=1.2u l=0.13u ng=4 ; 4 switch units
xsrc3 mid3 vbp vdd vdd sg13_lv_pmos w=6.4u l=3u ng=8 ; 8 units
xcas3 sw3 vbc mid3 vdd sg13_lv_pmos w=12u l=0.5u ng=8 ; 8 cascode units
xsw3 iout bn3 sw3 vdd sg13_lv_pmos w=2.4u l=0.13u ng=8 ; 8 switch units
xsrc4 mid4 vbp vdd vdd sg13_lv_pmos w=12.8u l=3u ng=16 ; 16 units
xcas4 sw4 vbc mid4 vdd sg13_lv_pmos w=24u l=0.5u ng=16 ; 16 cascode units
xsw4 iout bn4 sw4 vdd sg13_lv_pmos w=4.8u l=0.13u ng=16 ; 16 switch units
xsrc5 mid5 vbp vdd vdd sg13_lv_pmos w=25.6u l=3u ng=32 ; 32 units
xcas5 sw5 vbc mid5 vdd sg13_lv_pmos w=48u l=0.5u ng=32 ; 32 cascode units
xsw5 iout bn5 sw5 vdd sg13_lv_pmos w=9.6u l=0.13u ng=32 ; 32 switch units
xsrc6 mid6 vbp vdd vdd sg13_lv_pmos w=51.2u l=3u ng=64 ; 64 units
xcas6 sw6 vbc mid6 vdd sg13_lv_pmos w=96u l=0.5u ng=64 ; 64 cascode units
xsw6 iout bn6 sw6 vdd sg13_lv_pmos w=19.2u l=0.13u ng=64 ; 64 switch units
xsrc7 mid7 vbp vdd vdd sg13_lv_pmos w=102.4u l=3u ng=128 ; 128 units
xcas7 sw7 vbc mid7 vdd sg13_lv_pmos w=192u l=0.5u ng=128 ; 128 cascode units
xsw7 iout bn7 sw7 vdd sg13_lv_pmos w=38.4u l=0.13u ng=128 ; 128 switch units

.ends current_dac
