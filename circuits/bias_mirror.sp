* BIAS MIRROR
.subckt bias_mirror ibias vbp vbc vdd vss

* REFERENCE BRANCH
* The pin current flows through a replica of one DAC column (source, cascode and an
* always-on switch), and the pin is the diode's gate. vbp is that gate voltage through
* an RC filter, which carries no DC current and keeps the diode loop free of a second pole.
xref_src ref_mid ibias vdd vdd sg13_lv_pmos w=80u l=3u ng=100 ; 100 DAC units for 20 uA, sets the 0.2 uA unit current
xref_cas ref_sw vbc ref_mid vdd sg13_lv_pmos w=150u l=0.5u ng=100 ; 100 cascode units, gives the DAC its drain voltage
xref_sw ibias vss ref_sw vdd sg13_lv_pmos w=30u l=0.13u ng=100 ; 100 switch units held on, copies the DAC switch drop
xres_filter ibias vbp vss rppd w=0.5u l=9.5u ; 5 kOhm, with about 75 pF of DAC gates a pole near 400 kHz and 2 us settling to 1 mV
xcap_vbp vbp vdd cap_cmim w=26u l=26u ; about 1 pF to vdd, so vbp follows supply steps

* CASCODE BIAS
xcas_src cas_n vbp vdd vdd sg13_lv_pmos w=20u l=3u ng=25 ; 25 DAC units, 5 uA for the cascode branch
xcas_nd cas_n cas_n vss vss sg13_lv_nmos w=2u l=2u ; long diode, low current
xcas_nm vbc cas_n vss vss sg13_lv_nmos w=2u l=2u ; copies the 5 uA into the vbc diode
xcas_pd vbc vbc vdd vdd sg13_lv_pmos w=2.4u l=2u ; W/L chosen for about 0.2 V across each DAC source device
xcap_vbc vbc vdd cap_cmim w=18u l=18u ; about 0.5 pF to vdd against switching kick from the DACs

.ends bias_mirror
