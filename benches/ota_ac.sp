ota_ac preamplifier OTA loop gain and phase margin
* =============================================================================
* ota_ac.sp           preamplifier OTA loop gain, phase margin
* =============================================================================
.include ../build/xschem/preamp_ota.spice
.include ../build/xschem/gain_array.spice
.include ../build/xschem/offset_array.spice

.param rst   = 0
.param phase = 1
.param vinj  = 0
.param iinj  = 0
.param icm   = 0
.param dead  = 0

* -----------------------------------------------------------------------------
* Supplies, reference and bias
* -----------------------------------------------------------------------------
Vdd     vdd     0       {vdd}
Vss     vss     0       0
Vref    vrefs   0       0.9
Rref    vrefs   vref    50
Vcm     vcms    0       0.9
Rcm     vcms    vcm     100
Iib     vdd     ib      2u
Rib     vdd     ib      100meg

* -----------------------------------------------------------------------------
* Static phases through 1 kOhm (phase 1: CKB high, phase 0: CKA high)
* -----------------------------------------------------------------------------
Vcka    cka_s   0       {(1-phase)*vdd}
Vckab   ckab_s  0       {phase*vdd}
Vckb    ckb_s   0       {phase*vdd}
Vckbb   ckbb_s  0       {(1-phase)*vdd}
Rcka    cka_s   cka     1k
Rckab   ckab_s  ckab    1k
Rckb    ckb_s   ckb     1k
Rckbb   ckbb_s  ckbb    1k
Vrst    rst_s   0       {rst*vdd}
Vrstb   rstb_s  0       {(1-rst)*vdd}
Rrst    rst_s   rst     1k
Rrstb   rstb_s  rstb    1k
Vg5     g5      0       {vdd}
Vlow    low     0       0
Vhigh   high    0       {vdd}

* -----------------------------------------------------------------------------
* Preamplifier, gain arrays at g = 32, offset array at code 0
* -----------------------------------------------------------------------------
xota    vdd vss inp inn ap an vcm ib cka ckab ckb ckbb  preamp_ota
xgp     inn bp g5 low low low low low rst rstb vdd vss  gain_array
xgn     inp bn g5 low low low low low rst rstb vdd vss  gain_array
xoff    inp inn vref low high low low low low low low low vdd vss  offset_array

* bridge arms to the driven EXP and EXN nodes, pad and wiring
Cbrp    inp     0       4p
Cbrn    inn     0       4p
Cpadp   inp     0       3.6p
Cpadn   inn     0       3.6p

* CMFB refresh capacitors (12 fF at 1.6 MHz), which AC sees only as this
* average load from each output. The drawn cell adds about 8 fF of top-plate
* wiring that is switched with each of them.
Rrefp   ap      vcm     {1/(20f*1.6meg)}
Rrefn   an      vcm     {1/(20f*1.6meg)}

* demodulator Cs across the outputs while tracking, cut off while it dumps
Rdmp    bp      dmp     {300+rst*1e12}
Cdm     dmp     dmn     1p
Rdmn    bn      dmn     {300+rst*1e12}

* -----------------------------------------------------------------------------
* Loop breaking
* -----------------------------------------------------------------------------
* Each output pin carries a Tian probe (series source plus shunt current),
* driven antisymmetrically, so the differential loop gain follows from one
* voltage and one current injection with every load in place. The inputs and
* the CMFB node have no DC path while tracking, so a 1 GH inductor closes each
* at DC only: across each gain array (standing for the reset that set the
* inputs), and from the SC steady state Vcmfb = Vib + Vocm - Vcm into the CMFB
* node. The CMFB loop lies inside the cell, so its return ratio comes from
* Blackman's formula at the output port, T = Zdead/Zclosed - 1, with a 1 F
* capacitor on the CMFB node killing the loop for Zdead. That leaves the sense
* capacitors loading each output to ground, about 0.13 pF (6% of the common-
* mode load) more than in the live loop.
Vpp     bp      ap      dc 0 ac {vinj}
Vpn     bn      an      dc 0 ac {-vinj}
Ipp     0       bp      dc 0 ac {iinj}
Ipn     0       bn      dc 0 ac {-iinj}
Lfbp    bp      inn     1G
Lfbn    bn      inp     1G
Ecmfb   cmref   0       vol='v(ib)+(v(ap)+v(an))/2-v(vcm)'
Lcmfb   cmref   xota.cmfb  1G
Ckill   xota.cmfb  0    {1e-18+dead}
Icmp    0       ap      dc 0 ac {icm}
Icmn    0       an      dc 0 ac {icm}

.control
  * ---------------------------------------------------------------------------
  * Differential loop while tracking, CMFB held in either phase
  * ---------------------------------------------------------------------------
  set pm_track = 1000
  set gain_db = 1000
  foreach ph 1 0
    alterparam phase = $ph
    alterparam rst = 0
    alterparam vinj = 1
    alterparam iinj = 0
    reset
    ac dec 40 1 1g
    set pv = $curplot
    let tv = -(v(ap)-v(an))/(v(bp)-v(bn))
    let adm = db((v(ap)-v(an))/(v(inp)-v(inn)))
    meas ac gain_open find adm at=1
    if gain_open < $gain_db
      set gain_db = "$&gain_open"
    end
    alterparam vinj = 0
    alterparam iinj = 1
    reset
    ac dec 40 1 1g
    let ix = i(vpn)-i(vpp)
    let ti = -ix/(ix+2)
    let tv = {$pv}.tv
    let t = (tv*ti-1)/(tv+ti+2)
    let tdb = db(t)
    let tph = 180/pi*cph(t)
    meas ac ugf_track_ph$ph when tdb=0 fall=1
    meas ac ph_track find tph when tdb=0 fall=1
    let margin = 180+ph_track
    if margin < $pm_track
      set pm_track = "$&margin"
    end
  end

  * ---------------------------------------------------------------------------
  * Differential loop during reset
  * ---------------------------------------------------------------------------
  alterparam phase = 1
  alterparam rst = 1
  alterparam vinj = 1
  alterparam iinj = 0
  reset
  ac dec 40 1 1g
  set pv = $curplot
  let tv = -(v(ap)-v(an))/(v(bp)-v(bn))
  alterparam vinj = 0
  alterparam iinj = 1
  reset
  ac dec 40 1 1g
  let ix = i(vpn)-i(vpp)
  let ti = -ix/(ix+2)
  let tv = {$pv}.tv
  let t = (tv*ti-1)/(tv+ti+2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac ugf_reset when tdb=0 fall=1
  meas ac ph_reset find tph when tdb=0 fall=1
  let margin = 180+ph_reset
  set pm_reset = "$&margin"

  * ---------------------------------------------------------------------------
  * Common-mode loop, CMFB held in either phase
  * ---------------------------------------------------------------------------
  set cm_pm = 1000
  alterparam rst = 0
  alterparam iinj = 0
  alterparam icm = 1
  foreach ph 1 0
    alterparam phase = $ph
    alterparam dead = 1
    reset
    ac dec 40 1 1g
    set pd = $curplot
    let zdead = v(ap)+v(an)
    alterparam dead = 0
    reset
    ac dec 40 1 1g
    let zdead = {$pd}.zdead
    let t = zdead/(v(ap)+v(an))-1
    let tdb = db(t)
    let tph = 180/pi*cph(t)
    meas ac ugf_cm_ph$ph when tdb=0 fall=last
    meas ac ph_cm find tph when tdb=0 fall=last
    let margin = 180+ph_cm
    if margin < $cm_pm
      set cm_pm = "$&margin"
    end
  end

  * ---------------------------------------------------------------------------
  * Figures
  * ---------------------------------------------------------------------------
  let pm = $pm_track
  if $pm_reset < pm
    let pm = $pm_reset
  end
  echo "gain_db = $gain_db"
  echo "pm_track_deg = $pm_track"
  echo "pm_reset_deg = $pm_reset"
  echo "pm_deg = $&pm"
  echo "cm_pm_deg = $cm_pm"
rusage time
.endc
.end
