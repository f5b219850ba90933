* gazlna coils bench: match, gain and noise with every coil 10 % off
* ------------------------------------------------------------------------
* coils.sp  16 combinations of Lg, Ls, Lm and Ld at 0.9 and 1.1 times
* ------------------------------------------------------------------------

.include ../spice/gazlna.spice
.include fixtures.spice

.param vdd=1.2

* ------------------------------------------------------------- supplies
vdd   vdd  0   {vdd}
vref  vddr 0   {vdd}
ven   en0  0   {vdd}
ren   en0  en  1k
vhg   hg0  0   {vdd}
rhg   hg0  hg  1k
vlo   lo   0   {vdd/2}
vcm   cm   0   {vdd/2}

* ------------------------------------------------------------- source
* Noiseless 50 ohm; the 290 K source noise is added by gazlna.coils.
vs    src  0   dc 0 ac 1
rs    src  rfin 50 noisy=0

* ------------------------------------------------------------- circuit
xdut   rfin rfout iref en hg vdd 0 gazlna
xref   iref vddr 0 iref_mirror
xmixer rfout lo cm 0 mixer_fixture

* ------------------------------------------------------------- nominal coils
* Copied from the netlist's own parameters, so the bench follows a retune.
.csparam lg_nominal = coil_lg
.csparam ls_nominal = coil_ls
.csparam lm_nominal = coil_lm
.csparam ld_nominal = coil_ld

* ------------------------------------------------------------- analysis
* Run 0 has the nominal coils, runs 1 to 16 every combination of 0.9 and
* 1.1 times, Lg varying slowest. Every run restarts from reset, because
* alterparam takes effect only when the circuit is built again, and reset
* also restores hg, so the mode is set after it.
.control
set lg0 = $&lg_nominal
set ls0 = $&ls_nominal
set lm0 = $&lm_nominal
set ld0 = $&ld_nominal
echo "* hg index lg_factor ls_factor lm_factor ld_factor lg ls lm ld" > coils_runs.txt
foreach hg 1 0
  set index = 0
  foreach flg 1 0.9 1.1
  foreach fls 1 0.9 1.1
  foreach flm 1 0.9 1.1
  foreach fld 1 0.9 1.1
    let nominal = ($flg = 1) + ($fls = 1) + ($flm = 1) + ($fld = 1)
    let tolerance = ($flg ne 1) + ($fls ne 1) + ($flm ne 1) + ($fld ne 1)
    if (nominal = 4) | (tolerance = 4)
      let lg = $lg0 * $flg
      let ls = $ls0 * $fls
      let lm = $lm0 * $flm
      let ld = $ld0 * $fld
      set lg_v = $&lg
      set ls_v = $&ls
      set lm_v = $&lm
      set ld_v = $&ld
      alterparam coil_lg = $lg_v
      alterparam coil_ls = $ls_v
      alterparam coil_lm = $lm_v
      alterparam coil_ld = $ld_v
      reset
      if $hg = 0
        alter vhg dc = 0
      end
      op
      ac lin 3 2.40g 2.48g
      write coils_hg{$hg}_{$index}.raw v(rfin) v(rfout)
      noise v(rfout) vs lin 1 2.44g 2.44g
      write coils_hg{$hg}_{$index}_noise.raw inoise_spectrum onoise_spectrum
      echo "$hg $index $flg $fls $flm $fld $lg_v $ls_v $lm_v $ld_v" >> coils_runs.txt
      let next = $index + 1
      set index = $&next
    end
  end
  end
  end
  end
end
.endc

.end
