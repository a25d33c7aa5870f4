* iritia loops bench: differential, common-mode and servo loop gains over all codes
.param iamb = 0
.param fled = 3e6
.param ledgain = 1
* CT code whose four RT codes are run, or -1 for all sixteen codes
.param ctcode = -1
.csparam loop_ct_code = {ctcode}

* CHANNEL WITH LOOP PROBES
* The channel opened at its loop-break pins by 0 V probes, with a current injector
* beside each (Middlebrook's double injection).
xchannel avdd 0 vpd inp inn gatep gaten sinkp inn outp outn cmc_ota cmc iref rt0 rt1 ct0 ct1 bias_on hold fast iritia_channel
xseq clk rst_n pd bias_on hold fast ready dvdd 0 iritia_seq
.include $ROOT/cells/iritia_channel.spice
.include $ROOT/benches/seq_reset.inc
.include $ROOT/cells/iritia_core.spice

* differential: OTA gates from the T-network inputs
vprobep gatep inp dc 0 ac 0
vproben gaten inn dc 0 ac 0
iinjectp 0 gatep dc 0 ac 0
iinjectn 0 gaten dc 0 ac 0
* common mode: OTA control input from the CMFB
vprobec cmc_ota cmc dc 0 ac 0
iinjectc 0 cmc_ota dc 0 ac 0
* servo: photodiode input from the steered sink
vprobes inp sinkp dc 0 ac 0
iinjects 0 inp dc 0 ac 0

vdata data 0 dc 0
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/trim.inc

* Every ac command solves the operating point again, and the direct Newton
* iteration never converges here before gmin stepping does. Skipping it and
* solving with KLU halves the time of each code.
.option klu noopiter

.control
set num_threads=1
save v(inp) v(inn) v(gatep) v(gaten) v(cmc) v(cmc_ota) v(sinkp) i(vprobep) i(vproben) i(vprobec) i(vprobes)

foreach ctb1 0 1
  foreach ctb0 0 1
    let ct_code = 2 * $ctb1 + $ctb0
    if loop_ct_code < 0 | ct_code = loop_ct_code
    foreach rtb1 0 1
      foreach rtb0 0 1
        alter @vct0[dc] = $trim_vdd * $ctb0
        alter @vct1[dc] = $trim_vdd * $ctb1
        alter @vrt0[dc] = $trim_vdd * $rtb0
        alter @vrt1[dc] = $trim_vdd * $rtb1
        let code = 2 * $rtb1 + $rtb0
        set rt = $&code
        let code = 2 * $ctb1 + $ctb0
        set ct = $&code

        * DIFFERENTIAL
        * Swept from 100 kHz: below it the servo path through the same OTA inputs
        * dominates and the loop is that of the servo, measured on its own below.
        alter @vprobep[acmag] = 1
        alter @vproben[acmag] = 1
        alter @vproben[acphase] = 180
        ac dec 20 100k 10g
        set voltage_run = $curplot
        alter @vprobep[acmag] = 0
        alter @vproben[acmag] = 0
        alter @iinjectp[acmag] = 1
        alter @iinjectn[acmag] = 1
        alter @iinjectn[acphase] = 180
        ac dec 20 100k 10g
        set current_run = $curplot
        alter @iinjectp[acmag] = 0
        alter @iinjectn[acmag] = 0
        let tv = -({$voltage_run}.v(inp) - {$voltage_run}.v(inn)) / ({$voltage_run}.v(gatep) - {$voltage_run}.v(gaten))
        let ip = (i(vprobep) - i(vproben)) / 2
        let ti = ip / (1 - ip)
        let tloop = (tv * ti - 1) / (tv + ti + 2)
        write loop_diff_rt{$rt}_ct{$ct}.raw tloop
        destroy $voltage_run $current_run

        * COMMON MODE
        alter @vprobec[acmag] = 1
        ac dec 20 1k 10g
        set voltage_run = $curplot
        alter @vprobec[acmag] = 0
        alter @iinjectc[acmag] = 1
        ac dec 20 1k 10g
        set current_run = $curplot
        alter @iinjectc[acmag] = 0
        let tv = -{$voltage_run}.v(cmc) / {$voltage_run}.v(cmc_ota)
        let ip = i(vprobec)
        let ti = ip / (1 - ip)
        let tloop = (tv * ti - 1) / (tv + ti + 2)
        write loop_cm_rt{$rt}_ct{$ct}.raw tloop
        destroy $voltage_run $current_run

        * SERVO
        alter @vprobes[acmag] = 1
        ac dec 20 1 100meg
        set voltage_run = $curplot
        alter @vprobes[acmag] = 0
        alter @iinjects[acmag] = 1
        ac dec 20 1 100meg
        set current_run = $curplot
        alter @iinjects[acmag] = 0
        let tv = -{$voltage_run}.v(sinkp) / {$voltage_run}.v(inp)
        let ip = i(vprobes)
        let ti = ip / (1 - ip)
        let tloop = (tv * ti - 1) / (tv + ti + 2)
        write loop_servo_rt{$rt}_ct{$ct}.raw tloop
        destroy $voltage_run $current_run
      end
    end
    end
  end
end
.endc
.end
