* loop_vddd: tail regulation loop of esd12_driver and esd12_array, loop gain by Tian's method at the gate over the detector's range
* The schematic blocks are simulated here, because they give the loop a break point at the gate that a flat extraction of the clamp does not.
.include ../cells/esd12_driver.spice
.include ../cells/esd12_array.spice
.param itail=0.03
.param vdet=0.6

* detector node, held part-charged so det is at AC ground
Vdet det 0 {vdet}

* stress tail into the rail, on-chip decoupling
Itail 0 vddd {itail}
XCDEC vddd 0 cap_cmim w=115.5u l=115.5u

* As in the VDDA loop bench, where a plain first Newton iteration settled on a false operating
* point with the rail near -6 V, the operating point goes straight to gmin stepping.
.option noopiter

* array wiring, sized at 0.04 ohm a net
XRWA vddd vddd_clamp Rparasitic R=0.04
XRWG gndd_clamp 0 Rparasitic R=0.04

* Tian probe between the driver's gate output and the array's gate input.
* Both sources are 0 at DC, so the operating point is the closed loop's.
Vprobe gate_array gate_driver dc 0 ac 1
Iprobe 0 gate_array dc 0 ac 0

* share of the tail that Mn carries
Varray vddd_clamp vddd_array 0

XDRV vddd_clamp det gate_driver body gndd_clamp esd12_driver
XARR vddd_array gate_array body gndd_clamp esd12_array

.control
echo "loop_vddd: schematic esd12_driver and esd12_array, broken at the gate"
set wr_singlescale
set wr_vecnames
option numdgt=7

* detector sweep
* Up to det = 0.3 V the closed loop keeps the gate at the rail and the rail near 0.7 V (30 mA,
* tt). From det = 0.4 V the chain is linear and the rail follows det at 1.5 to 2 times its value
* (1.9 V at det = 1.32 V). A release after switch-on crosses this range, and det = 1.32 V is a
* stress on a powered chip. At 30 mA and high det, inv3 carries most of the tail itself and the
* gate falls below Mn's threshold, so each point also records Mn's share of the tail.
echo "vdet rail array_share" > loop_sweep.txt
foreach vd 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.32
  alter vdet dc = $vd
  alter @vprobe[acmag] = 1
  alter @iprobe[acmag] = 0
  op
  let rail = v(vddd)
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
