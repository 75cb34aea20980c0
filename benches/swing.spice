telescopic_ota open-loop gain against differential output level at the output common mode of its mdac, swing bench
.include ../netlist/telescopic_ota.spice
.param vdd=1.8 vsw=1.8 vcm=1.0 vicm=1.0 ibias=30u cload=1p vover=0.6
.param vref=0.5 vhold=-0.5 vin=0 d=-1
.param tper=20n tnov=0.3n tedge=0.1n tearly=0.2n
.param t1={tper/2 - tnov - tedge} t1e={t1 - tearly} t2={tper - tnov - tedge} tread={t2 + tedge/2 - 0.1n}
.csparam vcm={vcm}
.csparam vover={vover}
.csparam tread={tread}
.csparam cload={cload}

vdd vdd 0 {vdd}
vss vss 0 0
iref vdd ibias {ibias}
vref vcm 0 {vcm}

* cmfb clocks: held in phi1 (set a charging, set b on the outputs) for every operating point, and one period
* of the clocks of mdac.spice for the probe
vphi1 phi1 0 dc {vsw} pwl(0 {vsw} {t1} {vsw} {t1 + tedge} 0 {tper} 0 {tper + tedge} {vsw})
vphi1b phi1_b 0 dc 0 pwl(0 0 {t1} 0 {t1 + tedge} {vsw} {tper} {vsw} {tper + tedge} 0)
vphi2 phi2 0 dc 0 pwl(0 0 {tper/2} 0 {tper/2 + tedge} {vsw} {t2} {vsw} {t2 + tedge} 0)
vphi2b phi2_b 0 dc {vsw} pwl(0 {vsw} {tper/2} {vsw} {tper/2 + tedge} 0 {t2} 0 {t2 + tedge} {vsw})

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

* probe: the mdac of mdac.spice for its first period, which ends in an amplify phase with a +0.5 V residue
* after a -0.5 V hold. Its switches to the cell are open in every operating point and sp run
vattach attach 0 dc 0
sattip inp mxinp attach 0 attach
sattin inn mxinn attach 0 attach
sattop outp moutp attach 0 attach
satton outn moutn attach 0 attach
.model attach sw vt=0.5 vh=0 ron=1 roff=1e15

vicm icm 0 {vicm}
vsw vsw 0 {vsw}
vainp ainp 0 {vcm + vin/2}
vainn ainn 0 {vcm - vin/2}
vdaca daca 0 {vcm + d*vref/2}
vdacb dacb 0 {vcm - d*vref/2}
vphi1e phi1e 0 dc {vsw} pwl(0 {vsw} {t1e} {vsw} {t1e + tedge} 0 {tper} 0 {tper + tedge} {vsw})
vphi1eb phi1e_b 0 dc 0 pwl(0 0 {t1e} 0 {t1e + tedge} {vsw} {tper} {vsw} {tper + tedge} 0)

.subckt boost a g clkn vsw
xcb top bot sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcharge top g vsw top sky130_fd_pr__pfet_01v8 w=4 l=0.15
xbottom bot clkn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15
xlevel bot g a 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15
xgate g clkn top top sky130_fd_pr__pfet_01v8 w=4 l=0.15
xoff g clkn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15
.ends

xbrst icm grst phi1e_b vsw boost
xrstn mxinn grst icm 0 sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 m=2
xrstp mxinp grst icm 0 sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 m=2
xbina ainp gina phi1_b vsw boost
xsinsa bsa gina ainp 0 sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 m=2
xsinfa bfa gina ainp 0 sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 m=2
xbinb ainn ginb phi1_b vsw boost
xsinsb bsb ginb ainn 0 sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 m=2
xsinfb bfb ginb ainn 0 sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 m=2
xbdaca daca gdaca phi2_b vsw boost
xsdaca bsa gdaca daca 0 sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 m=4
xbdacb dacb gdacb phi2_b vsw boost
xsdacb bsb gdacb dacb 0 sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 m=4
xbfa moutp gfa phi2_b vsw boost
xsfa bfa gfa moutp 0 sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 m=4
xbfb moutn gfb phi2_b vsw boost
xsfb bfb gfb moutn 0 sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 m=4
xcsa mxinn bsa sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcfa mxinn bfa sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcsb mxinp bsb sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcfb mxinp bfb sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

xclp moutp 0 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcln moutn 0 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
vhold holdp holdn {vhold}
shp moutp holdp phi1 0 hold
shn moutn holdn phi1 0 hold
.model hold sw vt={vsw/2} vh=0.1 ron=100 roff=1e12

* cmfb servo of mdac.spice, closed for the operating point of the transient and open from 10 ps on
ecmfb servo 0 value={v(xdut.cmref) + (v(outp) + v(outn))/2 - v(vcm)}
sservo servo cmfb release 0 servo
vrelease release 0 dc 0 pwl(0 1 10p 0)
.model servo sw vt=0.5 vh=0 ron=1 roff=1e15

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
let cm = 0

* probe: the ports let go of their pins through 1 Tohm and the bench's loads come off, so the mdac drives
* the cell alone; the output common mode is read at the end of the amplify phase, where mdac.spice reads
* cm_regular. Under ngbehavior=hsa the operating point of a transient takes the dc values of the sources, so
* the mdac's switches to the cell and the servo are closed by their dc values for the transient only. At ss 125 C
* steps of 200 ps read the common mode within 0.15 mV of the 50 ps steps of mdac.spice
alter vattach dc = 1
alter vrelease dc = 1
alter vportp z0 = 1e12
alter vportn z0 = 1e12
alter vportinp z0 = 1e12
alter vportinn z0 = 1e12
alter vportcmfb z0 = 1e12
alter cloadp c = 0
alter cloadn c = 0
let tend = tread + 0.2n
tran 200p $&tend
let common = (v(outp) + v(outn))/2
meas tran cm_read find common at=$&tread
let const.cm = cm_read
setplot const
destroy tran1
alter vportp z0 = 1
alter vportn z0 = 1
alter vportinp z0 = 1
alter vportinn z0 = 1
alter vportcmfb z0 = 1
alter vattach dc = 0
alter vrelease dc = 0
alter cloadp c = $&cload
alter cloadn c = $&cload

* jobs: 0 the upper end and 1 the lower end, with the input overdriven by vover each way; 2 to 11 levels 10 to
* 19 and 12 to 20 levels 9 down to 1, each started from the level before it; 21 to 23 halve the bracket of the
* lower edge three times and 24 to 26 that of the upper edge
let job = 0
while job < 27
  if job = 21
    * band within 6 dB of the peak: from the peak level outwards to the first level below half the peak gain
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

    * bracket of each edge, 0 the lower and 1 the upper: the last level inside the band and the first outside
    let inside = vector(2)
    let outside = vector(2)
    let gain_in = vector(2)
    let gain_out = vector(2)
    let vid_in = vector(2)
    let vid_out = vector(2)
    let cmfb_in = vector(2)
    let cmfb_out = vector(2)
    let side = 0
    while side < 2
      let far = below
      let near = below + 1
      if side = 1
        let far = above
        let near = above - 1
      end
      let inside[side] = levels[near]
      let outside[side] = levels[far]
      let gain_in[side] = gain[near]
      let gain_out[side] = gain[far]
      let vid_in[side] = vid_at[near]
      let vid_out[side] = vid_at[far]
      let cmfb_in[side] = cmfb_at[near]
      let cmfb_out[side] = cmfb_at[far]
      let side = side + 1
    end
  end

  if job < 2
    let vid = vover*(1 - 2*job)
    let level = 1.58
    let cmfb = 0.565
    if job = 1
      let level = -ends[0]
      let cmfb = cmfb_at[20]
    end
  else
    if job < 21
      let index = job + 8
      let previous = index - 1
      let before = index - 2
      if job > 11
        let index = 21 - job
        let previous = index + 1
        let before = index + 2
      end
      let level = ends[1] + (ends[0] - ends[1])*index/20
      let levels[index] = level
      let vid = 0
      let cmfb = replica
      if job > 2
        let vid = vid_at[previous]
        let cmfb = cmfb_at[previous]
      end
      if (job > 3) & (job <> 12)
        let vid = 2*vid_at[previous] - vid_at[before]
        let cmfb = 2*cmfb_at[previous] - cmfb_at[before]
      end
    else
      let side = 0
      if job > 23
        let side = 1
      end
      let level = (inside[side] + outside[side])/2
      let vid = (vid_in[side] + vid_out[side])/2
      let cmfb = (cmfb_in[side] + cmfb_out[side])/2
    end
  end

  * newton steps on two unknowns, the level and cmfb at an end and the input difference and cmfb at a level,
  * from the port currents and the real part of the admittances at 1 kHz
  let step = 0
  let done = 0
  while done = 0
    let portp = cm + level/2
    let portn = cm - level/2
    let portinp = vcm + vid/2
    let portinn = vcm - vid/2
    alter vportp dc = $&portp
    alter vportn dc = $&portn
    alter vportinp dc = $&portinp
    alter vportinn dc = $&portinn
    alter vportcmfb dc = $&cmfb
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
      let dcmfb = -(didiff_level*icm - dicm_level*idiff)/det
    else
      let det = didiff_vid*dicm_cmfb - didiff_cmfb*dicm_vid
      let dvid = -(dicm_cmfb*idiff - didiff_cmfb*icm)/det
      let dlevel = 0
      let dcmfb = -(didiff_vid*icm - dicm_vid*idiff)/det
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
    let cmfb = cmfb + dcmfb
    if (abs(dlevel) < 5e-4) & (abs(dvid) < tolerance) & (abs(dcmfb) < 2e-4)
      let done = 1
    else
      let step = step + 1
      if step > 8
        echo "Error: no operating point with the outputs at rest in job $&job"
        quit 1
      end
    end
  end

  if job < 21
    if job < 2
      let ends[job] = level
      let index = 20*(1 - job)
    end
    let gain[index] = g
    let cmfb_at[index] = cmfb
    let vid_at[index] = vid
  else
    if g >= half
      let inside[side] = level
      let gain_in[side] = g
      let vid_in[side] = vid
      let cmfb_in[side] = cmfb
    else
      let outside[side] = level
      let gain_out[side] = g
      let vid_out[side] = vid
      let cmfb_out[side] = cmfb
    end
    let shown_db = 20*log10(g + 1e-12)
    echo "edge $&side: $&level V, $&shown_db dB"
  end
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

* each edge interpolated in db between the last level inside the band and the first outside, which lie an
* eighth of the spacing of the 21 levels apart after the halvings
let edge = vector(2)
let side = 0
while side < 2
  let over = 20*log10(gain_in[side]/half)
  let span = 20*log10(gain_in[side]/(gain_out[side] + 1e-12))
  let edge[side] = inside[side] + (outside[side] - inside[side])*over/span
  let side = side + 1
end
let swing_low_v = edge[0]
let swing_high_v = edge[1]
let swing_vpp = swing_high_v - swing_low_v
let swing_peak_db = 20*log10(peak)
let swing_end_low_v = ends[1]
let swing_end_high_v = ends[0]
let swing_cm_mv = 1000*(cm - vcm)
print swing_vpp swing_low_v swing_high_v swing_peak_db swing_end_low_v swing_end_high_v swing_cm_mv
.endc
.end
