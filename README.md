# ricstray-sizer

ricstray-sizer sizes, draws and signs off a stray-insensitive switched-capacitor
integrator on SKY130 at 1.8 V, built from `nfet_01v8`, `pfet_01v8` and
`cap_mim_m3_1`. A sizing tool in Tcl (`tclsh ricstray.tcl coeff|sweep|ota|bod|strays|predict`)
sets the capacitors, the switches and the OTA, and a capacitive-divider
brown-out detector on the same clock follows the integrator.

The capacitor array (`cap_array`), the bootstrapped switch (`bootsw`) and the
clock generator (`clkgen`) are drawn, extracted and signed off, with the
switch's ron and stress benches and the clock bench. The switch charges its
boost capacitor through an nfet whose gate a local clock booster lifts above
vdd, and holds the capacitor's bottom plate on a port of its own, `ref`,
while it is on. The top-plate switches of the integrator take `ref` from vcm,
so that the boost charge is not drawn from the summing path, and the project
row step holds the constant step of vout a cycle within 2 mV. The
folded-cascode OTA (`ota_fc`) is sized by the tool and drawn from its netlist,
and its extracted gain meets the specification and lies within 3 dB of the
sizer's prediction (row gain_predict) at every corner. The integrator
(`sc_integrator`) is drawn whole, with a guard ring of p+ tap, li1 and
metal1 on vss round the summing node's switch, the reset switch and the OTA,
and its coeff, settle, swing and reset benches run on its extraction, with
the faults one_plate_bottom, cf_halved, tail_quarter and cs_plate_open
caught on the extracted block. The coeff and settle benches print the
sizing tool's prediction of their own figures beside them (rows
coeff_predict and settle_predict), and the integrator's coeff bench runs at
the crossing corners outside CI. The sizing tool's `coeff`, `sweep`, `ota`,
`strays` and `predict` commands are written and tested. The brown-out
detector, its `bod` command and every other cell, bench, command and fault
still open stand in `signoff/pending`, which CI prints.

## On a fresh machine

    make signoff    # the main job: every layout and the OTA netlist, then signoff run
    make test       # the Tcl tests, closing with "N passed, N failed"

`make signoff` first runs `make layout`, which writes every GDS into
`build/gds/` from the Magic scripts under `layout/`, and sizes the OTA again
into `build/ota/` from the gm/ID tables, which it builds first into
`build/gmid/`. It then judges what was built with
`signoff run signoff/sc_integrator.toml`, whose rebuilt check holds the
committed OTA files equal to the new ones. `make drc`, `make lvs` and
`make pex` build the layouts in the same way and run one check of that
configuration with `--only`. `make guard-ring` runs the project's own
layout check of the guard ring round the summing node on
`build/gds/sc_integrator.gds`, with KLayout's Python module. `make crossings` runs the shortest bench of each
block at the crossing corners of `signoff/crossings.toml`, outside CI, and
`make pictures` writes the datasheets' pictures of the layouts into `doc/`.

    make sim CORNER=ss   # every bench of the integrator at ss_cold and ss_hot (tt, ss or ff)
    make mc N=40         # the coeff bench over N mismatch samples at tt, and their spread

`make sim` runs each bench of `signoff/sc_integrator.toml` with
`signoff sim` at the corners of the named process and prints its figures.
`make mc` runs coeff over N fixed-seed mismatch samples and prints the mean,
the sigma (with N − 1) and three sigma of coeff_dev_pct, from
`benches/mc_spread.tcl`. A corner other than tt, ss or ff, and an N that is
not a positive whole number, stop either target before anything is built.
`make plots` draws the settling of both steps at ss_hot from a settle run
into `doc/settle_ss_hot.png` with `doc/settle_plot.tcl`, which needs
ImageMagick (`magick`) and the DejaVu fonts, and `python3 doc/rows.py`
writes the integrator datasheet's table of rows from the values of one or more runs, a later file's rows replacing those of an earlier one.
`signoff/study.toml` holds two benches of the datasheets that CI does not run,
switch_charge (the lone switch's charge a cycle) and step_fit (the step a
cycle fitted over eight cycles of each sign), each run with
`signoff sim signoff/study.toml BENCH --corner tt`. `make clean` removes
`build/`.

## Tools

The project needs the machine's sign-off command `signoff`, with Magic,
Netgen, KLayout and ngspice 45, the sky130A kit under `$PDK_ROOT`, and
`tclsh` with tcltest. Only a last line of `SIGNOFF PASS` from `signoff run` is
signed off. `SIGNOFF OPEN` means that every failing item is on the open list.
`.ci/run` installs the Debian packages that it uses (make, patch, tcl and
tcllib), runs the two commands above as a new user would, `make test` and then
`make signoff`, and prints `signoff/pending`.

## Sizing tool

    tclsh ricstray.tcl coeff -cs C -cf C -cp C [-cx C] [-gain A] [-plates one|two]
    tclsh ricstray.tcl sweep -cs C -cf C -cp C -vin V -cycles N [-cx C] [-gain A] [-plates one|two]

Numbers take SPICE suffixes (t, g, meg, k, m, u, n, p, f, a). The defaults
are `-cx 0.5p`, `-gain 1000` and `-plates two`. `coeff` prints the closed form
of the per-cycle coefficient, the error of its magnitude against Cs/Cf, the
first-order gain error, the leak, the pole, the memory 1/(1 − pole) in cycles
and the DC gain. The one-plate integrator inverts, so its coefficient and DC
gain are negative.

    $ tclsh ricstray.tcl coeff -cs 1p -cf 4p -cp 0.1p -plates one
    plates = one
    cs = 1p
    cf = 4p
    cx = 500f
    cp = 100f
    gain = 1000
    coeff = -0.274615538
    coeff_err_pct = 9.8462153
    gain_err_pct = 0.14
    leak = 0.000274615538
    pole = 0.999725384
    memory_cycles = 3641.45455
    dc_gain = -1000

`sweep` holds `-vin` for `-cycles` cycles and prints the output after each
cycle in volts, from the plate-by-plate charge model and from the closed-form
recursion, then their largest relative and absolute differences.

    $ tclsh ricstray.tcl sweep -cs 1p -cf 4p -cp 0.3p -vin 10m -cycles 3
    plates = two
    cs = 1p
    cf = 4p
    cx = 500f
    cp = 300f
    gain = 1000
    vin = 10m
    cycles = 3
    cycle charge_model_v closed_form_v
    1 2.496380248639e-03 2.496380248639e-03
    2 4.991950348414e-03 4.991950348414e-03
    3 7.486710562241e-03 7.486710562241e-03
    largest_rel_diff = 1.738e-16 at cycle 2
    largest_abs_diff_v = 8.674e-19 at cycle 2

    tclsh ricstray.tcl ota -fclk F -settle E -cload from_coeff|C [-out FOLDER]

`ota` sizes the folded-cascode OTA from the gm/ID tables, each device at
the corner that is worst for it, and writes `ota_fc.spice` and
`ota_fc.predict` into the folder (`design/` by default), with the predicted
gain at 0.45 V, 0.9 V and 1.35 V, the unity-gain frequency, the phase
margins, the poles, the slew rate and the current of every corner. A target
that no sizing reaches stops it with a message that names the limiting
device. `make ota` writes both files into `build/ota/` and compares them with
the committed ones. The reference "Folded-cascode OTA" gives the sizing and
the prediction against simulation.

The sizer reads gm/ID tables of `nfet_01v8` and `pfet_01v8`, swept at the
finger widths that it draws (10 µm for the nfets, 20 µm for the pfets, and
the two triode bias devices at their own width), because the models are
binned by the width of one finger. `make tables` sweeps them at the seven
corners in ngspice and writes `build/gmid/CORNER/DEVICE_WIDTH.csv`, and
`lib/gmid.tcl` looks up current density, gm, gds, cgg, vdsat and gain at a
given VGS or gm/ID. The reference "gm/ID tables" describes the columns, the
grid and the lookup.

    tclsh ricstray.tcl strays NETLIST [NET ...]

`strays` reads an extracted netlist and prints, in fF, the capacitance of
cs_bot, cs_top and sum (or of the nets named) to the quiet nets vss, vdd and
vcm as NET_stray_ff, and every other coupling of those nets apart as
NET_to_OTHER_ff, largest first, a coupling between two of the nets once. The
MiM capacitors and the transistors are not strays. An unreadable file, a net
with no capacitor and a line that it can't parse stop it with a message and
exit status 1.

    $ tclsh ricstray.tcl strays tests/cases/strays_known.spice
    cs_bot_stray_ff = 15.000
    cs_top_stray_ff = 4.000
    sum_stray_ff = 3.000
    cs_bot_to_vin_ff = 2.000
    cs_bot_to_vout_ff = 1.000
    cs_bot_to_sum_ff = 0.750
    cs_top_to_sum_ff = 6.000

    tclsh ricstray.tcl predict -netlist FILE -gain FILE -corner NAME [-lag T]

`predict` prints what the coeff and settle benches will measure on a netlist
of `sc_integrator` at a corner of the specification. The coefficient comes
from the charge model run over the coeff bench's input sequence, with every
capacitor of the netlist (the MiM valued at the corner's capacitor level from
the kit's own parameters) and with the gain, input capacitance and output
capacitance that the sizer predicted at each output level, which `ota` writes
into `ota_fc.gain` beside the other two files. The settling comes from the
phase-2 network integrated in time, with the switch resistance from the gm/ID
tables and `-lag` (default 1 ns) from p2 to p2d, which the settle bench
prints as lag_ns. The coeff and settle benches run the same predictions as
post scripts and print predict_delta_pct. The reference "Switched-capacitor
integrator", section Prediction, gives both against the benches.

    $ tclsh ricstray.tcl predict -netlist tests/cases/prediction_ideal_gain.spice -gain tests/cases/prediction_gain_60db.gain -corner tt
    corner = tt
    coeff = 0.249470
    coeff_dev_pct = -0.2119
    coeff_err_pct = 0.2119
    settle_pos_ns = 19.574
    settle_neg_ns = 19.574
    settle_ns = 19.574
    ron_ohm = 91.1
    lag_ns = 1.000

An unknown option or command, a missing value, a garbled number, a
capacitance or gain that is not above zero, a negative stray (`-cp` and `-cx`
may be zero) or lag, fewer than one cycle, a plates value other than one or
two, an unreadable netlist or gain file and a corner that the specification
does not name stop the tool with a message on stderr and exit status 1, and
nothing is printed on stdout. The command `bod` is not written yet and is
refused as unknown. The equations, and every figure of
the reference essay beside the tool's value, are in `doc/reproduction.rst`.

## Layout of the repository

| folder | content |
|---|---|
| design/ | SPICE schematics of the cells |
| layout/ | Magic Tcl layout scripts, and the KLayout Python picture generator |
| lib/ | Tcl modules: the array placement, the drawing helpers and kit-cell placement of the layout scripts, the netlist reader that the OTA layout draws from, an ngspice raw-file reader, the device-voltage measurement, the gm/ID table lookup, and the sizing tool's number reader, closed form, charge model, OTA sizer, strays reader, settling integration and the prediction of the coeff and settle benches |
| checks/ | the guard-ring check, KLayout Python |
| gmid/ | the generator of the gm/ID tables |
| benches/ | ngspice decks that signoff runs, with their post scripts |
| signoff/ | the configuration, the locked limits and the open list |
| tests/ | tcltest files, with cases/ for inputs and faults/ for planted faults |
| doc/ | datasheets with their layout pictures and settling plot, the design review, the crossing study, the reproduction of the reference essay and the gm/ID tables, in reStructuredText, with the generators of the settling plot and of the integrator's table of rows |

The locked files under `signoff/` are copies of the specification and are
refreshed by hand with `rsync -rl --exclude pending ../shared/lock/ .`.
