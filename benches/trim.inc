* TEST COPIES
* One copy of the T-network for each peaking code, driven at its input with its
* output held at 0 V, and one with every segment open for RF1 and RF2. All codes
* are read from one AC point, so the channel's operating point, which the
* sequencer's standard cells make slow to find, is solved twice and not once a code.
* The trim picks the code whose zero is nearest the LED pole fled in log frequency
* and sets the channel's code sources vrt0 vrt1 vct0 vct1, which the including
* deck must have. The copies are the T-network as drawn in the core, extracted as
* a cell of its own; a schematic run takes the schematic below instead.
.include $ROOT/cells/iritia_tnet.spice
vtrim_supply trim_vdd_node 0 dc {vdd}
vtrim_high trim_high 0 dc {vdd}
xtrim_rf trim_in_rf trim_out_rf 0 0 0 0 trim_vdd_node 0 iritia_tnet
vtrim_in_rf trim_in_rf 0 dc 1
vtrim_out_rf trim_out_rf 0 dc 0
xtrim_r0c1 trim_in_r0c1 trim_out_r0c1 0 0 trim_high 0 trim_vdd_node 0 iritia_tnet
vtrim_in_r0c1 trim_in_r0c1 0 dc 0 ac 1
vtrim_out_r0c1 trim_out_r0c1 0 dc 0
xtrim_r1c1 trim_in_r1c1 trim_out_r1c1 trim_high 0 trim_high 0 trim_vdd_node 0 iritia_tnet
vtrim_in_r1c1 trim_in_r1c1 0 dc 0 ac 1
vtrim_out_r1c1 trim_out_r1c1 0 dc 0
xtrim_r2c1 trim_in_r2c1 trim_out_r2c1 0 trim_high trim_high 0 trim_vdd_node 0 iritia_tnet
vtrim_in_r2c1 trim_in_r2c1 0 dc 0 ac 1
vtrim_out_r2c1 trim_out_r2c1 0 dc 0
xtrim_r3c1 trim_in_r3c1 trim_out_r3c1 trim_high trim_high trim_high 0 trim_vdd_node 0 iritia_tnet
vtrim_in_r3c1 trim_in_r3c1 0 dc 0 ac 1
vtrim_out_r3c1 trim_out_r3c1 0 dc 0
xtrim_r0c2 trim_in_r0c2 trim_out_r0c2 0 0 0 trim_high trim_vdd_node 0 iritia_tnet
vtrim_in_r0c2 trim_in_r0c2 0 dc 0 ac 1
vtrim_out_r0c2 trim_out_r0c2 0 dc 0
xtrim_r1c2 trim_in_r1c2 trim_out_r1c2 trim_high 0 0 trim_high trim_vdd_node 0 iritia_tnet
vtrim_in_r1c2 trim_in_r1c2 0 dc 0 ac 1
vtrim_out_r1c2 trim_out_r1c2 0 dc 0
xtrim_r2c2 trim_in_r2c2 trim_out_r2c2 0 trim_high 0 trim_high trim_vdd_node 0 iritia_tnet
vtrim_in_r2c2 trim_in_r2c2 0 dc 0 ac 1
vtrim_out_r2c2 trim_out_r2c2 0 dc 0
xtrim_r3c2 trim_in_r3c2 trim_out_r3c2 trim_high trim_high 0 trim_high trim_vdd_node 0 iritia_tnet
vtrim_in_r3c2 trim_in_r3c2 0 dc 0 ac 1
vtrim_out_r3c2 trim_out_r3c2 0 dc 0
xtrim_r0c3 trim_in_r0c3 trim_out_r0c3 0 0 trim_high trim_high trim_vdd_node 0 iritia_tnet
vtrim_in_r0c3 trim_in_r0c3 0 dc 0 ac 1
vtrim_out_r0c3 trim_out_r0c3 0 dc 0
xtrim_r1c3 trim_in_r1c3 trim_out_r1c3 trim_high 0 trim_high trim_high trim_vdd_node 0 iritia_tnet
vtrim_in_r1c3 trim_in_r1c3 0 dc 0 ac 1
vtrim_out_r1c3 trim_out_r1c3 0 dc 0
xtrim_r2c3 trim_in_r2c3 trim_out_r2c3 0 trim_high trim_high trim_high trim_vdd_node 0 iritia_tnet
vtrim_in_r2c3 trim_in_r2c3 0 dc 0 ac 1
vtrim_out_r2c3 trim_out_r2c3 0 dc 0
xtrim_r3c3 trim_in_r3c3 trim_out_r3c3 trim_high trim_high trim_high trim_high trim_vdd_node 0 iritia_tnet
vtrim_in_r3c3 trim_in_r3c3 0 dc 0 ac 1
vtrim_out_r3c3 trim_out_r3c3 0 dc 0

* parameters made readable to the control section
rtrim_fled trim_fled 0 {fled}
vtrim_fled trim_fled 0 dc 0
rtrim_vdd trim_vdd 0 {vdd}
vtrim_vdd trim_vdd 0 dc 0

.control
set num_threads=1
* Control variables, not vectors, carry the results: vectors live in the plot of
* the analysis that made them and would be lost to the including deck.
let trim_tmp = @rtrim_fled[resistance]
set trim_fled = $&trim_tmp
let trim_tmp = @rtrim_vdd[resistance]
set trim_vdd = $&trim_tmp

* RF1 and RF2 from one operating point, CT open
op
let trim_rsum = 1 / abs(i(vtrim_out_rf))
let trim_rf2 = v(xtrim_rf.j) * trim_rsum
let trim_rf1 = trim_rsum - trim_rf2
let trim_rpar = trim_rf1 * trim_rf2 / trim_rsum
set trim_rf1 = $&trim_rf1
set trim_rf2 = $&trim_rf2
set trim_rpar = $&trim_rpar
echo "trim RF1 $&trim_rf1 Ohm, RF2 $&trim_rf2 Ohm"
destroy

* RT and CT of every peaking code at the LED pole, from the junction voltage and the
* currents at both ends. The lead capacitors across RF1 and RF2 carry part of those
* currents, so the shunt current is their difference, not a sum over RF1 and RF2.
ac lin 1 $trim_fled $trim_fled
set trim_best = 1e9
foreach ctb1 0 1
  foreach ctb0 0 1
    if $ctb1 + $ctb0 > 0
      foreach rtb1 0 1
        foreach rtb0 0 1
          let code = 2 * $rtb1 + $rtb0
          set rt = $&code
          let code = 2 * $ctb1 + $ctb0
          set ct = $&code
          let vj = v(xtrim_r{$rt}c{$ct}.j)
          let zshunt = vj / (-i(vtrim_in_r{$rt}c{$ct}) - i(vtrim_out_r{$rt}c{$ct}))
          let rshunt = real(zshunt)
          let cshunt = -1 / (2 * pi * $trim_fled * imag(zshunt))
          let fzero = 1 / (2 * pi * (rshunt + $trim_rpar) * cshunt)
          let miss = abs(ln(fzero / $trim_fled))
          let fzero_mhz = fzero / 1e6
          let boost = (rshunt + $trim_rpar) / rshunt
          echo "trim code rt $rtb1$rtb0 ct $ctb1$ctb0: RT $&rshunt Ohm, CT $&cshunt F, zero $&fzero_mhz MHz, boost $&boost"
          if miss < $trim_best
            let code = 2 * $rtb1 + $rtb0
            set trim_rt = $&code
            let code = 2 * $ctb1 + $ctb0
            set trim_ct = $&code
            set trim_best = $&miss
            set trim_rtb0 = $rtb0
            set trim_rtb1 = $rtb1
            set trim_ctb0 = $ctb0
            set trim_ctb1 = $ctb1
            set trim_zero_mhz = $&fzero_mhz
            let error_pct = 100 * (fzero / $trim_fled - 1)
            set trim_error_pct = $&error_pct
            set trim_boost = $&boost
          end
        end
      end
    end
  end
end
destroy

* apply the choice to the channel
alter @vrt0[dc] = $trim_vdd * $trim_rtb0
alter @vrt1[dc] = $trim_vdd * $trim_rtb1
alter @vct0[dc] = $trim_vdd * $trim_ctb0
alter @vct1[dc] = $trim_vdd * $trim_ctb1
echo "trim_rt_code = $trim_rt"
echo "trim_ct_code = $trim_ct"
echo "trim_zero_mhz = $trim_zero_mhz"
echo "trim_zero_error_pct = $trim_error_pct"
echo "trim_boost = $trim_boost"
.endc
