* T-network of known parts in the layout of the model's T-network runs
* RT = 9 kOhm - 1 kOhm per RT step, CT = 2.4 pF + 0.6 pF per CT step; CT code 0
* leaves 0.15 pF at J and a 0.3 pF lead across RF2.
.subckt tee in out
r1 in j 21k
c1 in j 48f
r2 j out 19k
c2 j out 25f
clead j out 1e-30
rsh j k 9k
csh k 0 2.4p
.ends tee
xtnet tin tout tee
vtin tin 0 dc 0 ac 0
vtout tout 0 dc 0 ac 0
.control
set num_threads=1
save i(vtin) i(vtout) v(xtnet.j)
foreach ct 0 1 2 3
  foreach rt 0 1 2 3
    let rsh = 9e3 - 1e3 * $rt
    alter r.xtnet.rsh resistance = rsh
    if $ct > 0
      let csh = 2.4e-12 + 0.6e-12 * ($ct - 1)
      alter c.xtnet.csh capacitance = csh
      alter c.xtnet.clead capacitance = 1e-30
    else
      alter c.xtnet.csh capacitance = 0.15e-12
      alter c.xtnet.clead capacitance = 0.3e-12
    end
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
