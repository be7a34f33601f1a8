TURNIP operating points: Vds - Vdsat of the current-carrying devices, DAC at code 255

* The cell input is held high and its ramp node is held at the detector's trip through
* 1 mOhm, so the starving device carries the ramp current at the moment it is timed.

* SUPPLY
vdd vdd 0 {vdd}

* BIAS
ibias ibias 0 20u
rbias ibias 0 10meg
cbias ibias 0 1p
xbias ibias vbp vbc vdd 0 bias_mirror

* DAC AT CODE 255
vcode code 0 {vdd}
rcode0 code b0 1k
rcode1 code b1 1k
rcode2 code b2 1k
rcode3 code b3 1k
rcode4 code b4 1k
rcode5 code b5 1k
rcode6 code b6 1k
rcode7 code b7 1k
xdac b0 b1 b2 b3 b4 b5 b6 b7 vbp vbc iin vdd 0 current_dac

* CELL
vin in 0 {vdd}
xcell in iin out outb vdd 0 delay_cell
vhold hold 0 0
rhold xcell.ramp hold 1m

.control
let supply = @vdd[dc]
let half = supply / 2

* TRIP
dc vhold 0 $&supply 2m
meas dc trip find v(hold) when v(out)=$&half
if trip > 0
  alter vhold dc = $&trip
  set trip_v = "$&trip"
else
  echo "op: detector trip not found"
  quit 1
end
op

* MARGINS
* PSP reports Vds and Vdsat as magnitudes for both device types.
echo "device vds_v vdsat_v margin_mv ids_ua" > op.txt
let vds = @n.xdac.xbase_src.nsg13_lv_pmos[vds]
let vdsat = @n.xdac.xbase_src.nsg13_lv_pmos[vdss]
let ids = abs(@n.xdac.xbase_src.nsg13_lv_pmos[ids]) * 1e6
let margin = (vds - vdsat) * 1e3
echo "xdac.xbase_src $&vds $&vdsat $&margin $&ids" >> op.txt
let vds = @n.xdac.xbase_cas.nsg13_lv_pmos[vds]
let vdsat = @n.xdac.xbase_cas.nsg13_lv_pmos[vdss]
let ids = abs(@n.xdac.xbase_cas.nsg13_lv_pmos[ids]) * 1e6
let margin = (vds - vdsat) * 1e3
echo "xdac.xbase_cas $&vds $&vdsat $&margin $&ids" >> op.txt
let vds = @n.xdac.xbase_sw.nsg13_lv_pmos[vds]
let vdsat = @n.xdac.xbase_sw.nsg13_lv_pmos[vdss]
let ids = abs(@n.xdac.xbase_sw.nsg13_lv_pmos[ids]) * 1e6
let margin = (vds - vdsat) * 1e3
echo "xdac.xbase_sw $&vds $&vdsat $&margin $&ids" >> op.txt
let vds = @n.xdac.xsrc7.nsg13_lv_pmos[vds]
let vdsat = @n.xdac.xsrc7.nsg13_lv_pmos[vdss]
let ids = abs(@n.xdac.xsrc7.nsg13_lv_pmos[ids]) * 1e6
let margin = (vds - vdsat) * 1e3
echo "xdac.xsrc7 $&vds $&vdsat $&margin $&ids" >> op.txt
let vds = @n.xdac.xcas7.nsg13_lv_pmos[vds]
let vdsat = @n.xdac.xcas7.nsg13_lv_pmos[vdss]
let ids = abs(@n.xdac.xcas7.nsg13_lv_pmos[ids]) * 1e6
let margin = (vds - vdsat) * 1e3
echo "xdac.xcas7 $&vds $&vdsat $&margin $&ids" >> op.txt
let vds = @n.xdac.xsw7.nsg13_lv_pmos[vds]
let vdsat = @n.xdac.xsw7.nsg13_lv_pmos[vdss]
let ids = abs(@n.xdac.xsw7.nsg13_lv_pmos[ids]) * 1e6
let margin = (vds - vdsat) * 1e3
echo "xdac.xsw7 $&vds $&vdsat $&margin $&ids" >> op.txt
let vds = @n.xbias.xref_src.nsg13_lv_pmos[vds]
let vdsat = @n.xbias.xref_src.nsg13_lv_pmos[vdss]
let ids = abs(@n.xbias.xref_src.nsg13_lv_pmos[ids]) * 1e6
let margin = (vds - vdsat) * 1e3
echo "xbias.xref_src $&vds $&vdsat $&margin $&ids" >> op.txt
let vds = @n.xbias.xref_cas.nsg13_lv_pmos[vds]
let vdsat = @n.xbias.xref_cas.nsg13_lv_pmos[vdss]
let ids = abs(@n.xbias.xref_cas.nsg13_lv_pmos[ids]) * 1e6
let margin = (vds - vdsat) * 1e3
echo "xbias.xref_cas $&vds $&vdsat $&margin $&ids" >> op.txt
let vds = @n.xbias.xref_sw.nsg13_lv_pmos[vds]
let vdsat = @n.xbias.xref_sw.nsg13_lv_pmos[vdss]
let ids = abs(@n.xbias.xref_sw.nsg13_lv_pmos[ids]) * 1e6
let margin = (vds - vdsat) * 1e3
echo "xbias.xref_sw $&vds $&vdsat $&margin $&ids" >> op.txt
let vds = @n.xbias.xcas_src.nsg13_lv_pmos[vds]
let vdsat = @n.xbias.xcas_src.nsg13_lv_pmos[vdss]
let ids = abs(@n.xbias.xcas_src.nsg13_lv_pmos[ids]) * 1e6
let margin = (vds - vdsat) * 1e3
echo "xbias.xcas_src $&vds $&vdsat $&margin $&ids" >> op.txt
let vds = @n.xbias.xcas_pd.nsg13_lv_pmos[vds]
let vdsat = @n.xbias.xcas_pd.nsg13_lv_pmos[vdss]
let ids = abs(@n.xbias.xcas_pd.nsg13_lv_pmos[ids]) * 1e6
let margin = (vds - vdsat) * 1e3
echo "xbias.xcas_pd $&vds $&vdsat $&margin $&ids" >> op.txt
let vds = @n.xcell.xdiode.nsg13_lv_nmos[vds]
let vdsat = @n.xcell.xdiode.nsg13_lv_nmos[vdss]
let ids = abs(@n.xcell.xdiode.nsg13_lv_nmos[ids]) * 1e6
let margin = (vds - vdsat) * 1e3
echo "xcell.xdiode $&vds $&vdsat $&margin $&ids" >> op.txt
let vds = @n.xcell.xstarve.nsg13_lv_nmos[vds]
let vdsat = @n.xcell.xstarve.nsg13_lv_nmos[vdss]
let ids = abs(@n.xcell.xstarve.nsg13_lv_nmos[ids]) * 1e6
let margin = (vds - vdsat) * 1e3
echo "xcell.xstarve $&vds $&vdsat $&margin $&ids" >> op.txt
let vds = @n.xcell.xswitch.nsg13_lv_nmos[vds]
let vdsat = @n.xcell.xswitch.nsg13_lv_nmos[vdss]
let ids = abs(@n.xcell.xswitch.nsg13_lv_nmos[ids]) * 1e6
let margin = (vds - vdsat) * 1e3
echo "xcell.xswitch $&vds $&vdsat $&margin $&ids" >> op.txt
let vds = @n.xbias.xcas_nd.nsg13_lv_nmos[vds]
let vdsat = @n.xbias.xcas_nd.nsg13_lv_nmos[vdss]
let ids = abs(@n.xbias.xcas_nd.nsg13_lv_nmos[ids]) * 1e6
let margin = (vds - vdsat) * 1e3
echo "xbias.xcas_nd $&vds $&vdsat $&margin $&ids" >> op.txt
let vds = @n.xbias.xcas_nm.nsg13_lv_nmos[vds]
let vdsat = @n.xbias.xcas_nm.nsg13_lv_nmos[vdss]
let ids = abs(@n.xbias.xcas_nm.nsg13_lv_nmos[ids]) * 1e6
let margin = (vds - vdsat) * 1e3
echo "xbias.xcas_nm $&vds $&vdsat $&margin $&ids" >> op.txt

* The DAC's compliance is its smallest margin, source or cascode, at code 255
let margins = vector(4)
let margins[0] = (@n.xdac.xbase_src.nsg13_lv_pmos[vds] - @n.xdac.xbase_src.nsg13_lv_pmos[vdss])
let margins[1] = (@n.xdac.xbase_cas.nsg13_lv_pmos[vds] - @n.xdac.xbase_cas.nsg13_lv_pmos[vdss])
let margins[2] = (@n.xdac.xsrc7.nsg13_lv_pmos[vds] - @n.xdac.xsrc7.nsg13_lv_pmos[vdss])
let margins[3] = (@n.xdac.xcas7.nsg13_lv_pmos[vds] - @n.xdac.xcas7.nsg13_lv_pmos[vdss])
let dac_margin_mv = 1e3 * vecmin(margins)
let iin_v = v(iin)
echo "trip_v = $trip_v"
echo "iin_v = $&iin_v"
echo "dac_margin_mv = $&dac_margin_mv"
rusage time
quit
.endc
.end
