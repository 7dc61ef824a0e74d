# ricstray-sizer

ricstray-sizer sizes, draws and signs off a stray-insensitive switched-capacitor
integrator on SKY130 at 1.8 V, built from `nfet_01v8`, `pfet_01v8` and
`cap_mim_m3_1`. A sizing tool in Tcl (`tclsh ricstray.tcl coeff|sweep|ota|bod|strays`)
sets the capacitors, the switches and the OTA, and a capacitive-divider
brown-out detector on the same clock follows the integrator.

The capacitor array (`cap_array`) and the bootstrapped switch (`bootsw`) are
drawn, extracted and signed off, with the switch's ron and stress benches.
Every other cell, bench, command and fault is still open and stands in
`signoff/pending`, which CI prints.

## On a fresh machine

    make signoff    # the main job: every layout, then signoff run of every configuration
    make test       # the Tcl tests, closing with "N passed, N failed"

`make signoff` first runs `make layout`, which writes every GDS into
`build/gds/` from the Magic scripts under `layout/`, and then judges what was
built with `signoff run signoff/sc_integrator.toml`. `make drc`, `make lvs` and
`make pex` build the layouts in the same way and run one check of that
configuration with `--only`. `make clean` removes `build/`.

## Tools

The project needs the machine's sign-off command `signoff`, with Magic,
Netgen, KLayout and ngspice 45, the sky130A kit under `$PDK_ROOT`, and
`tclsh` with tcltest. Only a last line of `SIGNOFF PASS` from `signoff run` is
signed off. `SIGNOFF OPEN` means that every failing item is on the open list.
`.ci/run` installs the Debian packages that it uses (make, patch, tcl and
tcllib), runs the two commands above as a new user would, `make test` and then
`make signoff`, and prints `signoff/pending`.

## Layout of the repository

| folder | content |
|---|---|
| design/ | hand-written SPICE schematics of the cells |
| layout/ | Magic Tcl layout scripts |
| lib/ | Tcl modules: the array placement, the drawing helpers of the layout scripts, an ngspice raw-file reader and the device-voltage measurement |
| benches/ | ngspice decks that signoff runs, with their post scripts |
| signoff/ | the configuration, the locked limits and the open list |
| tests/ | tcltest files, with cases/ for inputs and faults/ for planted faults |
| doc/ | datasheets and the design review, in reStructuredText |

The locked files under `signoff/` are copies of the specification and are
refreshed by hand with `rsync -rl --exclude pending ../shared/lock/ .`.
