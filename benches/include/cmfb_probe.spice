* ==============================================================================
* cmfb_probe.spice    error amplifier, loop break and loop gain
* ==============================================================================

* The deck sets lift_load, the integrator gates on each compressor lift.

* ------------------------------------------------------------------------------
* Error amplifier and loads
* ------------------------------------------------------------------------------

xota  vdda 0 en cm_sense ctrl_ota nbias_fixed pbias_fixed cmfb_ota

* upstream amplifier outputs at quiescent
iinp  0    inp  20n
rinp  inp  0    1g
cinp  inp  0    1p
iinn  0    inn  20n
rinn  inn  0    1g
cinn  inn  0    1p

* integrator gates on the lifts
clup  lup  0    {lift_load}
clun  lun  0    {lift_load}

* ------------------------------------------------------------------------------
* Loop break at cm_ctrl, Middlebrook double injection
* ------------------------------------------------------------------------------

* The series source sits between the amplifier output and the correction gates,
* so the amplifier keeps its real load in both runs.
vprobe ctrl  ctrl_ota  dc 0  ac 0
iprobe 0     ctrl      dc 0  ac 0

.control
set num_threads=1

op
echo "cm_ctrl_v = $&v(ctrl)"
echo "cm_sense_v = $&v(cm_sense)"

* voltage injection
alter @vprobe[acmag]=1
ac dec 20 0.01 10meg
set vrun = $curplot

* current injection
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 20 0.01 10meg

let tv = -{$vrun}.v(ctrl_ota)/{$vrun}.v(ctrl)
let ti = i(vprobe)/(1 - i(vprobe))
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let ota_db = db({$vrun}.v(ctrl_ota)/{$vrun}.v(cm_sense))

meas ac unity_hz when loop_db=0 fall=1
meas ac phase_deg find loop_deg when loop_db=0 fall=1
meas ac lg50 find loop_db at=50
let margin = 180 + phase_deg

echo "phase_margin_deg = $&margin"
echo "unity_gain_hz = $&unity_hz"
echo "loop_gain_50hz_db = $&lg50"
let ota_dc = ota_db[0]
echo "ota_gain_db = $&ota_dc"
.endc
