* ==============================================================================
* cmfb.spice    common-mode loop gain at 50 Hz
* ==============================================================================

.param trim_code=4 fast_on=0
.include benches/model/bias_fixture.spice

xcompressor vdda 0 inp inn lup lun cm_sense ctrl
+           pbias_trim nbias_trim pbias_fixed nbias_fixed log_compressor
xcmfb       vdda 0 bias_en cm_sense ctrl_ota nbias_fixed pbias_fixed cmfb_ota

* upstream amplifier outputs at quiescent
iin_p 0 inp dc 20n
iin_n 0 inn dc 20n
rsrc_p inp 0 1g
rsrc_n inn 0 1g
csrc_p inp 0 1p
csrc_n inn 0 1p

* integrator gates and wires on the lifts
clup lup 0 0.1p
clun lun 0 0.1p

* ------------------------------------------------------------------------------
* Loop break at cm_ctrl, Middlebrook double injection
* ------------------------------------------------------------------------------

vprobe ctrl  ctrl_ota dc 0 ac 0
iprobe 0     ctrl     dc 0 ac 0

.control
set num_threads=1

op
let u_na = i(vprobe_fixed)*2e9
set u_na = "$&u_na"

alter @vprobe[acmag]=1
ac lin 1 50 50
set vrun = $curplot

alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac lin 1 50 50

let tv = -{$vrun}.v(ctrl_ota)/{$vrun}.v(ctrl)
let ti = i(vprobe)/(1 - i(vprobe))
let loop = (tv*ti - 1)/(tv + ti + 2)
let cmfb_50hz_db = db(loop)

echo "u_na = $u_na"
echo "cmfb_50hz_db = $&cmfb_50hz_db"
.endc
