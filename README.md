# iritia

iritia is a fully differential optical receive channel for SKY130. A photodiode on `inp` sees the data of a phosphor-white LED through the LED's 3 MHz pole. A folded-cascode OTA with two T-network feedback paths turns the photocurrent into a differential voltage at 92 dBOhm and places a zero on the LED pole, so the equalized channel passes 28 Mb/s NRZ. A slow servo removes ambient photocurrent and output offset through two degenerated NMOS sinks on the inputs. The channel runs from one 1.7 to 1.9 V supply and one 5 uA reference, and draws about 0.4 mW.

```
  avdd
   |                    +--------- iritia_tnet ----------+
  photodiode (4 pF)     |  RF1 - J - RF2, CF             |
   |                    |  J: CT segments, RT string     |
  inp ------------------+---> in+   iritia_ota   out- ---+------> outn (200 fF)
  inn ------------------+---> in-                out+ ---+------> outp (200 fF)
   |                    |                                |
  dummy 4 pF MIM        +--------- iritia_tnet ----------+
   |
  avdd
  iritia_servo   senses outp and outn through 2.4 MOhm, drives the sinks on inp and inn
  iritia_cmfb    holds the output common mode at avdd/2 through the OTA's cmc input
  iritia_bias    mirrors iref to every block
```

## Results

RESULTS_TABLE

## Pins

| pin | direction | use |
|---|---|---|
| avdd, avss | supply | 1.7 to 1.9 V |
| inp | input | photodiode anode; the cathode returns to avdd |
| inn | input | dummy input with an on-chip 4 pF to avdd, no outside load |
| outp, outn | output | differential output, each into a 200 fF sampling capacitor |
| iref | input | reference current, 5 uA sunk from a source tied to avdd |
| rt1, rt0 | input | RT code, static CMOS levels; higher codes raise the boost |
| ct1, ct0 | input | CT code; code 0 removes CT and turns peaking off |

## Blocks

| cell | file | content |
|---|---|---|
| `iritia_rx` | cells/iritia_rx.spice | top level, dummy 4 pF MIM on `inn` |
| `iritia_ota` | cells/iritia_ota.spice | fully differential folded cascode, NMOS input pair |
| `iritia_cmfb` | cells/iritia_cmfb.spice | differential-difference pair, vcm from an avdd/2 divider |
| `iritia_tnet` | cells/iritia_tnet.spice | RF1, RF2, CF, two binary CT segments, RT base and two binary segments |
| `iritia_servo` | cells/iritia_servo.spice | active-RC integrator, P and N sinks |
| `iritia_bias` | cells/iritia_bias.spice | mirror tree from `iref` |

The ports are those of the plan. The servo's input resistors are 2.4 MOhm rather than about 1 MOhm, because they are also the integrator's input resistors, and a larger value keeps the integrating capacitors at 20 pF.

## Building and checking

Two commands do everything on a fresh machine:

- `make signoff` runs every bench at every corner and prints the specification table.
- `make test` runs the measurement code's tests (pytest), then `signoff run` on each configuration in `signoff/`.

`.ci/run` installs what these need (Python packages into `.pydeps` inside the clone) and calls `make test`.

The project needs `signoff`, the sign-off command of this design flow. It judges every row of the specification from the project's own benches. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has failed items, all of which are listed in `signoff/pending`.

Other targets:

| target | what it does |
|---|---|
| `make gmid` | gm/ID tables of nfet_01v8 and pfet_01v8 from ngspice sweeps at the three corners (build/gmid/gmid.csv); `python3 tools/gmid.py --lookup nfet tt 0.5 20` reads one point |
| `make sim BENCH=eye CORNER=tt` | one bench at one corner |
| `make crossings` | the benches at the crossings of the specification's ranges, recorded in doc/crossings.md |
| `make prbs` | regenerates benches/prbs7.inc |
| `make plots` | doc/plots/ from the last sign-off run |

## Benches and measurement

Each bench is a plain ngspice deck in `benches/` around the fixture `benches/fixture.inc`: the supply, the 5 uA reference with 10 MOhm, the photodiode (4 pF and its photocurrents), the LED pole as a noiseless RC at `fled`, the code pins through 1 kOhm and 200 fF MIM loads. Every deck trims first through `benches/trim.inc`, which measures RT and CT of each code on a test copy of the T-network and sets the code whose zero is nearest the LED pole in log frequency.

| bench | figures |
|---|---|
| ac | zt_mid_dbohm, bw_mhz, peaking_db, ct0_peaking_db |
| noise | in_rms_na (output noise over 10 kHz to 10 MHz divided by the 100 kHz transimpedance), in_ngspice_na, five largest contributors |
| eye | v_open_pct, bit_errors over two PRBS7 periods after one period of settling |
| ambient | zt_spread_db (0 to 20 uA), zt_spread50_db (0 to 50 uA) |
| offset | vod_abs_mv after 50 us from the operating point |
| supply | idd_ua over the last 5 us of 20 us |
| loops | pm_diff_deg, pm_cm_deg, pm_servo_deg, each the worst of all 16 codes (Middlebrook's double injection) |
| startup | settle_us from a 10 us supply ramp at 20 uA ambient, against an operating point at full supply; step_us after a 0 to 20 uA ambient step |

Eye, bandwidth, peaking, noise, settling and loop margins are measured from the raw files by the Python package `measure/`, run as each bench's post step. It reads the raw files with a short numpy reader of its own rather than spicelib. spicelib 1.6.4 reads well-formed files correctly but trusts the header when header and data disagree: a transient whose header declares half its points reads as half the run, a missing variable line shifts the columns, and a short first plot of an appended file goes unnoticed. Our reader checks every data block against its header and stops the post with an error instead.

## Status

Every figure above comes from the schematic with estimated wire loads. The drawn core, the Verilog-A model and the planted faults are not built yet. `signoff/pending` lists them with every row not yet met.

STATUS_NOTES
