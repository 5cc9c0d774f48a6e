bias_loop
* ==============================================================================
* bias_loop: loop gain of the segment bias
* ==============================================================================
* corner header and the cut bias netlist
.include "header.spice"
.include "cut.spice"

* --- supplies -----------------------------------------------------------------
Vdd     VDDS   0      {vdd}
Rdd     VDDS   VDD    1
Vref    VREFS  0      {vref}
Rref    VREFS  VREF   5k

* --- bias block ---------------------------------------------------------------
* ammeter
Vbias   VDD    vddb   0
Xbias   vddb   0      VREF   IBA    IBB   bias

* --- two sides: a unit-finger diode and four legs of 48 fingers each ----------
* drains 0.5 V under VDD, as while pumping
Vseg    VDD    SEGD   0.5
XDA     IBA    IBA    VDD    VDD   sky130_fd_pr__pfet_01v8 w=2.6   l=1 ad=0.754 as=0.754 pd=5.78   ps=5.78
XDB     IBB    IBB    VDD    VDD   sky130_fd_pr__pfet_01v8 w=2.6   l=1 ad=0.754 as=0.754 pd=5.78   ps=5.78
XS1     SEGD   IBA    VDD    VDD   sky130_fd_pr__pfet_01v8 w=2.6   l=1 ad=0.377 as=0.377 pd=2.89   ps=2.89   m=48
XS2     SEGD   IBA    VDD    VDD   sky130_fd_pr__pfet_01v8 w=2.6   l=1 ad=0.377 as=0.377 pd=2.89   ps=2.89   m=48
XS3     SEGD   IBA    VDD    VDD   sky130_fd_pr__pfet_01v8 w=2.6   l=1 ad=0.377 as=0.377 pd=2.89   ps=2.89   m=48
XS4     SEGD   IBA    VDD    VDD   sky130_fd_pr__pfet_01v8 w=2.6   l=1 ad=0.377 as=0.377 pd=2.89   ps=2.89   m=48
XS5     SEGD   IBB    VDD    VDD   sky130_fd_pr__pfet_01v8 w=2.6   l=1 ad=0.377 as=0.377 pd=2.89   ps=2.89   m=48
XS6     SEGD   IBB    VDD    VDD   sky130_fd_pr__pfet_01v8 w=2.6   l=1 ad=0.377 as=0.377 pd=2.89   ps=2.89   m=48
XS7     SEGD   IBB    VDD    VDD   sky130_fd_pr__pfet_01v8 w=2.6   l=1 ad=0.377 as=0.377 pd=2.89   ps=2.89   m=48
XS8     SEGD   IBB    VDD    VDD   sky130_fd_pr__pfet_01v8 w=2.6   l=1 ad=0.377 as=0.377 pd=2.89   ps=2.89   m=48

* --- loop probe at the gate of XF (Tian) --------------------------------------
* D1 side plus, gate side minus
Vprobe  xbias.d1   xbias.loop_cut   dc 0 ac 0
* injects into the gate side
Iprobe  0          xbias.loop_cut   dc 0 ac 0

.control
* --- operating point ----------------------------------------------------------
op
let bias_ua = i(vbias)*1e6
let leg_ua = -i(vseg)/8*1e6
let d1_v = v(xbias.d1)
let pg_v = v(xbias.pg)
let iba_v = v(iba)
print bias_ua leg_ua d1_v pg_v iba_v

* --- voltage injection --------------------------------------------------------
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 100 1k 10g
let t_v = -v(xbias.d1)/(v(xbias.d1) - 1)

* --- current injection --------------------------------------------------------
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 100 1k 10g
let t_i = -i(vprobe)/(i(vprobe) + 1)

* --- loop gain and its margin -------------------------------------------------
let loop = (ac1.t_v*t_i - 1)/(ac1.t_v + t_i + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let dc_gain_db = loop_db[0]
print dc_gain_db
let last = length(loop_db) - 1
if loop_db[0] > 0 and loop_db[last] < 0
  * first and last fall through 0 dB; the worse margin counts
  meas ac unity_first_hz when loop_db=0 fall=1
  meas ac unity_last_hz when loop_db=0 fall=last
  meas ac phase_first_deg find loop_deg at=$&unity_first_hz
  meas ac phase_last_deg find loop_deg at=$&unity_last_hz
  let margin_first = 180 + phase_first_deg
  let margin_last = 180 + phase_last_deg
  if margin_last < margin_first
    let phase_margin_deg = margin_last
    let unity_gain_mhz = unity_last_hz/1e6
  else
    let phase_margin_deg = margin_first
    let unity_gain_mhz = unity_first_hz/1e6
  end
  print phase_margin_deg unity_gain_mhz
else
  * no crossing: no margin to judge
  echo "bias_loop: the loop gain does not fall through 0 dB between 1 kHz and 10 GHz"
  echo "phase_margin_deg = failed"
  echo "unity_gain_mhz = failed"
end
.endc
.end
