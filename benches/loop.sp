* loop: tail regulation loop of esd_driver and esd_array, loop gain by Tian's method at the gate over the detector's range
* The schematic blocks are simulated here because the extracted core offers no break point at the gate.
.include ../cells/esd_driver.spice
.include ../cells/esd_array.spice
.param itail=0.03
.param vdet=1.0

* detector node, held part-charged so det is at AC ground
Vdet det 0 {vdet}

* stress tail into the rail, on-chip decoupling
Itail 0 vdda {itail}
XCDEC vdda 0 cap_cmim w=182.6u l=182.6u

* The first plain Newton iteration can settle on a false operating point with the rail near
* -6 V and amperes in the array (ss_hot, 30 mA), so the operating point goes straight to gmin
* stepping.
.option noopiter

* array wiring, sized at 0.04 ohm a net
XRWA vdda vdda_clamp Rparasitic R=0.04
XRWG gnda_clamp 0 Rparasitic R=0.04

* Tian probe between the driver's gate output and the array's gate input.
* Both sources are 0 at DC, so the operating point is the closed loop's.
Vprobe gate_array gate_driver dc 0 ac 1
Iprobe 0 gate_array dc 0 ac 0

* share of the tail that Mn carries
Varray vdda_clamp vdda_array 0

XDRV vdda_clamp det gate_driver body gnda_clamp esd_driver
XARR vdda_array gate_array body gnda_clamp esd_array

.control
echo "loop: schematic esd_driver and esd_array, not the extracted core, which has no break point at the gate"
set wr_singlescale
set wr_vecnames
option numdgt=7

* detector sweep
* The closed loop's DC transfer keeps the gate at the rail, and the rail near 0.9 V, up to
* det = 0.45 V. From det = 0.5 V the chain is linear and the rail follows det at 1.2 to 1.7
* times its value (4.4 V at det = 3.6 V). A release after switch-on crosses this range up to
* det near 2.9 V, and det = 3.6 V is a stress on a powered chip. At 30 mA and high det, inv3
* carries most of the tail itself and the gate falls below Mn's threshold, so each point also
* records Mn's share of the tail.
echo "vdet rail array_share" > loop_sweep.txt
foreach vd 0.5 0.6 0.8 1.0 1.3 1.6 2.0 2.4 2.8 3.2 3.6
  alter vdet dc = $vd
  alter @vprobe[acmag] = 1
  alter @iprobe[acmag] = 0
  op
  let rail = v(vdda)
  let share = i(varray) / @itail[dc]
  set rail_v = "$&rail"
  set share_v = "$&share"

  * voltage injection, then current injection
  ac dec 50 1k 100g
  let v_vinj = v(gate_array)
  let i_vinj = i(vprobe)
  set voltage_run = $curplot
  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec 50 1k 100g
  let v_iinj = v(gate_array)
  let i_iinj = i(vprobe)
  let v_vinj = {$voltage_run}.v_vinj
  let i_vinj = {$voltage_run}.i_vinj
  wrdata loop_{$vd}.dat v_vinj i_vinj v_iinj i_iinj
  echo "$vd $rail_v $share_v" >> loop_sweep.txt
end
.endc
.end
