* ----------------------------------------------------------------------------
* coils_stub.sp: resistive stand-in for the gazlna coils bench
* ----------------------------------------------------------------------------

* The input resistance follows Lg and Ls most and the gain Ld and Lm, and
* each takes a smaller power of the other coils, so every combination has
* its own known S11, gain and noise figure. At 16.85 C the only noisy
* part, rin, gives F = 1 + 50 / rin from a noiseless source.
* @SIGN@ is 1 or -1, which puts the worst combination at either end.

.param coil_lg = 12n
.param coil_ls = 1.1n
.param coil_lm = 7n
.param coil_ld = 4n
.temp 16.85

vs    src    0     dc 0 ac 1
rs    src    rfin  50 noisy=0
rin   rfin   0     {50 * ((coil_lg / 12n) ** (4 * @SIGN@)) * ((coil_ls / 1.1n) ** (2 * @SIGN@))
+                   * ((coil_lm / 7n) ** (0.5 * @SIGN@)) * ((coil_ld / 4n) ** (0.25 * @SIGN@))}
erf   rfout  0     rfin 0 {10 * ((coil_ld / 4n) ** @SIGN@) / ((coil_lm / 7n) ** (2 * @SIGN@))
+                   * ((coil_lg / 12n) ** (0.125 * @SIGN@)) * ((coil_ls / 1.1n) ** (0.0625 * @SIGN@))}

.csparam lg_nominal = coil_lg
.csparam ls_nominal = coil_ls
.csparam lm_nominal = coil_lm
.csparam ld_nominal = coil_ld

.control
set num_threads=1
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
