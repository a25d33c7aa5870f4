* iritia model characterisation: two-port admittances of the T-network at every code
.include @HEADER@
.include @ROOT@/cells/iritia_tnet.spice

* The test copy of benches/trim.inc, held at 0 V on both ends, driven at one end
* at a time.
xtnet tin tout rt0 rt1 ct0 ct1 avdd 0 iritia_tnet
vsupply avdd 0 dc {vdd}
vtin tin 0 dc 0 ac 0
vtout tout 0 dc 0 ac 0
vrt0 rt0 0 dc 0
vrt1 rt1 0 dc 0
vct0 ct0 0 dc 0
vct1 ct1 0 dc 0

* the supply, made readable to the control section
rvdd_value vdd_value 0 {vdd}
vvdd_value vdd_value 0 dc 0

.control
set num_threads=1
let supply = @rvdd_value[resistance]
set supply = $&supply
save i(vtin) i(vtout) v(xtnet.j)
foreach ct 0 1 2 3
  foreach rt 0 1 2 3
    let bit = floor($rt / 2)
    alter @vrt1[dc] = $supply * bit
    let bit = $rt - 2 * floor($rt / 2)
    alter @vrt0[dc] = $supply * bit
    let bit = floor($ct / 2)
    alter @vct1[dc] = $supply * bit
    let bit = $ct - 2 * floor($ct / 2)
    alter @vct0[dc] = $supply * bit
    alter @vtin[acmag] = 1
    alter @vtout[acmag] = 0
    ac dec 20 10k 1g
    write tnet_r{$rt}_c{$ct}_in.raw i(vtin) i(vtout) v(xtnet.j)
    alter @vtin[acmag] = 0
    alter @vtout[acmag] = 1
    ac dec 20 10k 1g
    write tnet_r{$rt}_c{$ct}_out.raw i(vtin) i(vtout)
    destroy all
  end
end
.endc
.end
