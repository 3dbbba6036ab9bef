* mismatch {name} {device} {n_in}:{n_out} at {process} {temp} C
* ----------------------------------------------------------------------
* rebar/bias/mismatch/mirror.sp  Monte Carlo of one current mirror
* ----------------------------------------------------------------------
* rebar.bias.mismatch fills the fields and writes the deck into its run folder.

.lib cornerMOShv.lib mos_{process}_mismatch
.temp {temp}
.options reltol=1e-6 abstol=1e-15

vdd vdd 0 {supply}
iin {source_from} {source_to} {input_current}

* mirror
{netlist}

* The output drain is held at the diode's voltage by an ideal VCVS, which
* draws nothing from the diode node, so no drain-voltage error enters.
ehold held 0 d 0 1
vsense {sense_plus} {sense_minus} 0

.control
set num_threads=1

* The kit's agauss values are drawn when the circuit is loaded, before
* setseed runs, so that draw is thrown away and each reset draws anew.
setseed {seed}
reset

* samples
* Every op leaves a plot behind, and a loop that keeps them all slows
* down with each sample, so each is destroyed once its ratio is taken.
let samples = {samples}
let ratios = vector(samples)
let sample = 0
dowhile const.sample < const.samples
  op
  let const.ratios[const.sample] = i(vsense) / {output_current}
  destroy all
  reset
  let const.sample = const.sample + 1
end

* ratio file
setplot new
let sample_index = vector(const.samples)
let ratio = const.ratios
setscale sample_index
set wr_singlescale
set wr_vecnames
wrdata ratios.dat ratio
let samples_done = const.sample
print samples_done
.endc

.end
