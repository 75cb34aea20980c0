telescopic_ota open-loop gain against differential output level, swing bench
.include ../netlist/telescopic_ota.spice
.param vdd=1.8 vcm=1.0 ibias=30u cload=1p vover=0.6
.csparam vcm={vcm}
.csparam vover={vover}

vdd vdd 0 {vdd}
vss vss 0 0
iref vdd ibias {ibias}
vref vcm 0 {vcm}

* cmfb clocks held with set a on the outputs and set b charging
vphi1 phi1 0 {vdd}
vphi1b phi1_b 0 0
vphi2 phi2 0 0
vphi2b phi2_b 0 {vdd}

xdut vdd vss inp inn outp outn vcm ibias phi1 phi1_b phi2 phi2_b cmfb telescopic_ota

* every pin of the amplifier is held by an sp port, so no operating point has a loop in it or a node with the
* gain of the cell on it. The level servo is the newton loop of the control section, which moves the ports
* until the outputs carry no current: each level is then the operating point of the open outputs, solved
* from scratch. Zero-volt sense sources in series with the pins, or b-sources that read their currents, made
* single operating points take 1600 to 17000 iterations on the rc netlist against 20 to 50 without them. A .dc
* sweep would not help: under ngbehavior=hsa it solves every point from scratch as well
vportp outp 0 dc {vcm} portnum 1 z0=1
vportn outn 0 dc {vcm} portnum 2 z0=1
vportinp inp 0 dc {vcm} portnum 3 z0=1
vportinn inn 0 dc {vcm} portnum 4 z0=1
vportcmfb cmfb 0 dc 0.6 portnum 5 z0=1
cloadp outp 0 {cload}
cloadn outn 0 {cload}

* keepopinfo keeps the operating point of each sp run, for the port currents
.option klu keepopinfo

.control
let levels = vector(21)
let gain = vector(21)
let ends = vector(2)
let cmfb_at = vector(21)
let vid_at = vector(21)
let idiff = 0
let icm = 0
let didiff_level = 0
let dicm_level = 0
let didiff_vid = 0
let dicm_vid = 0
let didiff_cmfb = 0
let dicm_cmfb = 0
let g = 0
let replica = 0

* jobs: 0 the upper end and 1 the lower end, with the input overdriven by vover each way; 2 to 11 levels 10 to
* 19 and 12 to 20 levels 9 down to 1, each started from the level before it
let job = 0
while job < 21
  if job < 2
    let vid = vover*(1 - 2*job)
    let level = 1.58
    let cm = 0.565
    if job = 1
      let level = -ends[0]
      let cm = cmfb_at[20]
    end
  else
    let index = job + 8
    let previous = index - 1
    let before = index - 2
    if job > 11
      let index = 21 - job
      let previous = index + 1
      let before = index + 2
    end
    let level = ends[1] + (ends[0] - ends[1])*index/20
    let vid = 0
    let cm = replica
    if job > 2
      let vid = vid_at[previous]
      let cm = cmfb_at[previous]
    end
    if (job > 3) & (job <> 12)
      let vid = 2*vid_at[previous] - vid_at[before]
      let cm = 2*cmfb_at[previous] - cmfb_at[before]
    end
  end

  * newton steps on two unknowns, the level and cmfb at an end and the input difference and cmfb at a level,
  * from the port currents and the real part of the admittances at 1 kHz
  let step = 0
  let done = 0
  while done = 0
    let portp = vcm + level/2
    let portn = vcm - level/2
    let portinp = vcm + vid/2
    let portinn = vcm - vid/2
    alter vportp dc = $&portp
    alter vportn dc = $&portn
    alter vportinp dc = $&portinp
    alter vportinn dc = $&portinn
    alter vportcmfb dc = $&cm
    sp lin 1 1k 1k
    setplot op1
    let const.idiff = (i(vportp) - i(vportn))/2
    let const.icm = (i(vportp) + i(vportn))/2
    let const.replica = v(xdut.cmref)
    setplot sp1
    let const.didiff_level = -(real(y_1_1 - y_1_2) - real(y_2_1 - y_2_2))/4
    let const.dicm_level = -(real(y_1_1 - y_1_2) + real(y_2_1 - y_2_2))/4
    let const.didiff_vid = -(real(y_1_3 - y_1_4) - real(y_2_3 - y_2_4))/4
    let const.dicm_vid = -(real(y_1_3 - y_1_4) + real(y_2_3 - y_2_4))/4
    let const.didiff_cmfb = -real(y_1_5 - y_2_5)/2
    let const.dicm_cmfb = -real(y_1_5 + y_2_5)/2

    * small-signal gain at 1 kHz with the outputs and cmfb open and the input driven by +1/2 and -1/2, as in
    * the ac bench: the three open ports carry no current, solved by cramer's rule
    let r1 = -(y_1_3 - y_1_4)/2
    let r2 = -(y_2_3 - y_2_4)/2
    let r5 = -(y_5_3 - y_5_4)/2
    let m22 = y_2_2*y_5_5 - y_2_5*y_5_2
    let m21 = y_2_1*y_5_5 - y_2_5*y_5_1
    let m20 = y_2_1*y_5_2 - y_2_2*y_5_1
    let det = y_1_1*m22 - y_1_2*m21 + y_1_5*m20
    let out_p = (r1*m22 - y_1_2*(r2*y_5_5 - y_2_5*r5) + y_1_5*(r2*y_5_2 - y_2_2*r5))/det
    let out_n = (y_1_1*(r2*y_5_5 - y_2_5*r5) - r1*m21 + y_1_5*(y_2_1*r5 - r2*y_5_1))/det
    let const.g = mag(out_p - out_n)
    setplot const

    * each sp run leaves two plots with every node of the rc netlist; kept, they made a run at tt 27 C take
    * 28 s instead of 16 s
    destroy sp1 op1

    if job < 2
      let det = didiff_level*dicm_cmfb - didiff_cmfb*dicm_level
      let dlevel = -(dicm_cmfb*idiff - didiff_cmfb*icm)/det
      let dvid = 0
      let dcm = -(didiff_level*icm - dicm_level*idiff)/det
    else
      let det = didiff_vid*dicm_cmfb - didiff_cmfb*dicm_vid
      let dvid = -(dicm_cmfb*idiff - didiff_cmfb*icm)/det
      let dlevel = 0
      let dcm = -(didiff_vid*icm - dicm_vid*idiff)/det
    end

    * a point is taken once its correction is below 0.5 mV of level, 50 uV of input and 0.2 mV of cmfb. Where
    * the gain is below a quarter of the gain at 0 V the input may be 2 mV off, and below a sixteenth any amount,
    * because such a level lies far outside the band. The gain is that of the last run; the end and the start
    * of the next level take the last correction as well
    let tolerance = 5e-5
    if (job > 2) & (g < gain[10]/4)
      let tolerance = 2e-3
    end
    if (job > 2) & (g < gain[10]/16)
      let tolerance = 1
    end
    let level = level + dlevel
    let vid = vid + dvid
    let cm = cm + dcm
    if (abs(dlevel) < 5e-4) & (abs(dvid) < tolerance) & (abs(dcm) < 2e-4)
      let done = 1
    else
      let step = step + 1
      if step > 8
        echo "Error: no operating point with the outputs at rest in job $&job"
        quit 1
      end
    end
  end

  if job < 2
    let ends[job] = level
    let index = 20*(1 - job)
  end
  let gain[index] = g
  let cmfb_at[index] = cm
  let vid_at[index] = vid
  let job = job + 1
end

* the 21 levels as printed; 1e-12 keeps the log finite where an ideal amplifier has no gain at an end
let i = 0
while i < 21
  let levels[i] = ends[1] + (ends[0] - ends[1])*i/20
  let shown_level = levels[i]
  let shown_db = 20*log10(gain[i] + 1e-12)
  let shown_mv = 1000*vid_at[i]
  echo "level $&i: $&shown_level V, $&shown_db dB, input $&shown_mv mV"
  let i = i + 1
end

* band within 6 dB of the peak: from the peak level outwards to the first level below half the peak gain.
* Each edge is interpolated linearly in gain (V/V) between that level and the last one inside the band
let peak = vecmax(gain)
let half = peak/2
let top = 0
let i = 0
while i < 21
  if gain[i] >= peak
    let top = i
  end
  let i = i + 1
end
let below = -1
let i = top - 1
while i >= 0
  if gain[i] < half
    let below = i
    break
  end
  let i = i - 1
end
let above = -1
let i = top + 1
while i < 21
  if gain[i] < half
    let above = i
    break
  end
  let i = i + 1
end
if (below < 0) | (above < 0)
  echo "Error: the gain stays within 6 dB of its peak up to an end"
  quit 1
end
let inside = below + 1
let swing_low_v = levels[below] + (levels[inside] - levels[below])*(half - gain[below])/(gain[inside] - gain[below])
let inside = above - 1
let swing_high_v = levels[inside] + (levels[above] - levels[inside])*(gain[inside] - half)/(gain[inside] - gain[above])
let swing_vpp = swing_high_v - swing_low_v
let swing_peak_db = 20*log10(peak)
let swing_end_low_v = ends[1]
let swing_end_high_v = ends[0]
print swing_vpp swing_low_v swing_high_v swing_peak_db swing_end_low_v swing_end_high_v
.endc
.end
