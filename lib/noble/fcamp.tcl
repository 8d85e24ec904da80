# Sizing of the gain-of-4 amplifier (topology fc_sc_amp): the non-inverting amplifier of
# "Chapter 13: Introduction to Switched-Capacitor Circuits", section 13.3, fully differential,
# C1 = gain x C2 on each side, around a fully differential folded-cascode OTA with the
# switched-capacitor CMFB of section 13.5, from the gm/ID tables.
#
# The OTA in roles (T is the input device type, O the other one):
#   in    input pair (T), I_t/2 each            tail  tail source (T), I_t
#   fs    folding sources (O), I_t/2 + I_c      fc    cascodes on the folding nodes (O), I_c
#   oc    cascodes on the far side (T), I_c     os    current sources of the far side (T), I_c
# The nmos current sources (os for an nmos input, fs for a pmos input) are split: a part
# (1 - cmfb_fraction) on the bias IBIAS, the rest on CMFB, the node the SC CMFB drives. The
# bias network is the same for both input types: IBIAS into the diode MB1 (VBN = IBIAS);
# MB2 -> pmos diode MB3 (VBP); MB4 -> pmos diode MB5 (VBPC); MB6 -> nmos diode MB7 (VBNC);
# each branch carries I_b = bias_ratio I_t. Voltages below are distances from a device's own
# rail (VSS for the nmos, VDD for the pmos): `dist`.
#
# What the sizing takes for each figure (per side of the differential half circuit):
#   Gm        gm of one input device
#   A(v)      gain with the output at VCM + v: gm_in over the output conductance of the two-node
#             circuit (folding node and output, the far side's cascoded source as a conductance):
#             A = gm_in / [ (g_s + gmc + gdsc)(G_far + gdsc)/(gmc + gdsc) - gdsc ],
#             gmc = gm + gmb of the folding cascode, g_s = gds_fs + gds_in,
#             G_far = gds_os gds_oc / (gds_os + gds_oc + gm_oc + gmb_oc); every gds at the
#             device's own VDS at that output (a device leaving saturation shows in A).
#   Cin       cgg_in W + cgd_in W gm_in/(gmc + g_s): the gate capacitance (the tail node is a
#             differential ground) and the gate-drain part multiplied by the folding node's gain.
#   Cx        the rest at the summing node X: the off S2 (nmos and pmos terminals, with their
#             junctions reverse-biased by VCM) and the request's wiring allowance c_wire_x.
#   beta      C2 / (C1 + C2 + Cin + Cx)          (feedback factor, amplification phase)
#   CL'       C_L + Cc (the CMFB sense cap: its far plate is a differential ground) + the drains
#             of fc and oc + the off S2 and CMFB switch terminals at the output.
#   tau       tau_amp = (1/Gm)[Ceq + (1 + Ceq/C2) CL'], Ceq = C1 + Cin + Cx: the general form
#             of section 13.3 (C1 + Cin in the place of Cin, C2 in the place of CH).
#   gain error  static (C1 + C2 + Cin + Cx)/(C2 A_eff) with 1/A_eff the mean of 1/A(v) over the
#             output swing of the step (Simpson on five points), plus the dynamic error of a
#             pair whose output current is I_t tanh(x gm/I_t): sinh(e/E0) = sinh(Vod/E0) e^(-t/tau),
#             E0 = I_t/(gm beta) (step_error: slewing and settling in one law). The sizing holds
#             the dynamic error computed with tau / tau_margin (ge_dyn_m_*), the reported
#             figures are at the predicted tau.
#   PM        90 - atan(w_u/p_fold) - atan(w_u/z_c2), w_u = 1/tau, p_fold = (gmc + g_s)/C_fold,
#             z_c2 = Gm/C2 (right half plane zero of the feedforward through C2).
#   idd       I_t + 2 I_c + 4 I_b (the reference current is drawn from the supply too); I_b is
#             bias_ratio I_t, or more where a mirror device of the bias network would be
#             narrower than w_dev_min
#   cm_error  the CMFB gate shift the design needs at a corner (refresh holds VCM - VBN across
#             the sense caps, so the output common mode moves by as much as CMFB has to), plus
#             2 qcm/(CC + CS), the charge the CMFB's top-plate switches leave when they open.
# The scan runs in two stages: (1) the input type, the input pair's L and gm/ID and the
# sources' and cascodes' lengths at the request's gm/ID of sources and cascodes; (2) at the
# input type and L of stage 1's least current, the input gm/ID within two steps of its own with
# every sources' and cascodes' length and gm/ID of gmid_src_scan and gmid_casc_scan. For each
# point a bisection on the input pair's W finds the least W that meets every row with the
# request's margins; the design with the least supply current of both stages is kept.
namespace eval ::noble::fcamp {
    # Corner pairs of the specification's three MOS corners with its three cap corners.
    variable corners {
        tt_typ {tt typ} tt_wcs {tt wcs} tt_bcs {tt bcs}
        ss_typ {ss typ} ss_wcs {ss wcs} ss_bcs {ss bcs}
        ff_typ {ff typ} ff_wcs {ff wcs} ff_bcs {ff bcs}
    }
    variable design_corner tt_typ
    # The OTA's layout (blocks/fcota/layout) splits each device of a matched pair into equal
    # units: the input pair into two a device (a common-centroid quad over two rows), the
    # folding sources into four (two interdigitated rows), the other pairs into two (one
    # interdigitated row, A B B A). The sizing makes each device's fingers a multiple of its
    # units. The tail is one device.
    variable layout_units {in 2 tail 1 fs 4 fc 2 oc 2 os 2 os_fix 2 os_cm 2}
    # Dummies the layout puts at the ends of those rows (one finger each, gate, drain and
    # source on the tie net), by the role they flank: the schematic holds them (instances
    # MDI, MDF, MDC, MDO, MDS, MDM) so that LVS compares them like every other device.
    variable layout_dummies {in 4 fs 4 fc 2 oc 2 os_fix 2 os_cm 2}
    # Instances the sizing writes: OTA (blocks/<ota>/<ota>.sch) by role.
    variable ota_instances {
        M1 in  M2 in  M0 tail  M3 fs  M4 fs  M5 fc  M6 fc  M7 oc  M8 oc
        M9 os_fix  M10 os_fix  M11 os_cm  M12 os_cm
        MB1 b1 MB2 b2 MB3 b3 MB4 b4 MB5 b5 MB6 b6 MB7 b7
    }
    # Figures of predicted.txt, in file order.
    variable figures {
        tau         s     "settling time constant tau_amp = (1/Gm)[Ceq + (1 + Ceq/C2) CL'], Ceq = C1 + Cin + Cx"
        beta        1     "feedback factor C2/(C1 + C2 + Cin + Cx) in the amplification phase"
        gm          S     "Gm: gm of one input device"
        cin         F     "Cin: the input device's gate capacitance with its gate-drain part times the folding node's gain"
        cx          F     "Cx: the off S2 at the summing node and the wiring allowance"
        cl_eff      F     "CL': C_L, the CMFB sense cap, the OTA's and switches' capacitance at the output"
        c_out       F     "C_out = CL' + C2 Ceq/(C2 + Ceq): the output load in amplification"
        a0          V/V   "A at VOUT = VCM (DC open-loop gain)"
        t_lf        V/V   "loop gain at low frequency: beta A0"
        a_eff_1     V/V   "effective A over the swing of the 1 V differential step"
        a_eff_2     V/V   "effective A over the swing of the 2 V differential step"
        a_sw1       V/V   "differential small-signal A with the outputs at +-0.5 V from VCM: (A(0.5) + A(-0.5))/2"
        a_sw2       V/V   "differential small-signal A with the outputs at +-1 V from VCM: (A(1) + A(-1))/2"
        ge_static_1 1     "static gain error (C1 + C2 + Cin + Cx)/(C2 A_eff), 1 V step"
        ge_static_2 1     "static gain error, 2 V step"
        ge_dyn_1    1     "dynamic error at the end of the amplification phase, 1 V step"
        ge_dyn_2    1     "dynamic error at the end of the amplification phase, 2 V step"
        ge_dyn_m_1  1     "the 1 V step's dynamic error with tau / tau_margin: the figure the sizing holds to settling"
        ge_dyn_m_2  1     "the 2 V step's dynamic error with tau / tau_margin"
        gain_err_1  1     "gain error, 1 V differential output step: static + dynamic"
        gain_err_2  1     "gain error, 2 V differential output step: static + dynamic"
        t_slew_2    s     "slewing time of the 2 V step"
        slew        V/s   "differential slew rate I_t / C_out"
        fu          Hz    "loop unity-gain frequency 1/(2 pi tau)"
        p_fold      Hz    "folding-node pole (gmc + g_s)/(2 pi C_fold)"
        pm_est      deg   "phase margin estimate: folding pole and the C2 zero"
        idd         A     "supply current: I_t + 2 I_c + 4 I_b (OTA, CMFB and bias branches)"
        itail       A     "tail current I_t"
        icasc       A     "cascode branch current I_c"
        ibias       A     "reference current I_b (the bench's ideal source into IBIAS)"
        vcmfb       V     "CMFB node voltage the design needs"
        cm_error    V     "output common-mode error from VCM: CMFB gate shift plus its switches' charge"
        vos_sigma   V     "output offset sigma, differential: the OTA's input-referred offset from the kit's mismatch (input, folding and far-side sources; threshold, mobility, W and L shifts)"
        vos_3sigma  V     "3 vos_sigma: the figure the sizing holds to margin x offset_max"
        ktc_c1      V     "kT/C of C1, differential: sqrt(2 kT/C1) (for comparison: the noise terms below are the model's)"
        noise       V     "input-referred integrated noise at the end of the amplification phase, differential: sqrt(n1^2 + n2^2)"
        n1          V     "sampling phase: the charge frozen on X when S2 opens, over C1 (S1, S2 and the OTA)"
        n1_s1       V     "sampling phase, S1's channel noise"
        n1_s2       V     "sampling phase, S2's channel noise"
        n1_ota      V     "sampling phase, the OTA's noise (the unity-gain phase)"
        n2          V     "amplification phase: the output noise at its end over the gain C1/C2 (S3 and the OTA)"
        n2_s3       V     "amplification phase, S3's channel noise"
        n2_ota      V     "amplification phase, the OTA's noise"
        s_io        A^2/Hz "the OTA's drain-current noise density at one output: sid of the input device, the folding and the far-side sources"
        area_ota    m^2   "estimated area of the OTA block (OTA, bias, SC CMFB with its caps): device footprints times 2.5, caps with spacing"
        ron_s1      Ohm   "S1 on-resistance at VIN = VCM, with its body bias"
        ron_s2      Ohm   "S2 on-resistance at VCM, with its body bias"
        ron_s3      Ohm   "S3 on-resistance at VCM, with its body bias"
        swing_lo    V     "lowest output voltage with every output-stack device at vdsat + v_sat_margin"
        swing_hi    V     "highest output voltage with every output-stack device at vdsat + v_sat_margin"
        vgs_in      V     "|VGS| of the input pair"
        gmid_in     1/V   "gm/ID of the input pair"
    }
}

# ---------------------------------------------------------------- helpers

proc ::noble::fcamp::other {dev} { return [expr {$dev eq "nmos" ? "pmos" : "nmos"}] }

# Distance of node voltage V from DEV's own rail.
proc ::noble::fcamp::dist {dev v vdd} { return [expr {$dev eq "nmos" ? $v : $vdd - $v}] }

proc ::noble::fcamp::look {args} { return [::noble::size::look {*}$args] }

# Device type of each role for input type T.
proc ::noble::fcamp::role_dev {t role} {
    switch -- $role {
        in - tail - oc - os { return $t }
        fs - fc { return [other $t] }
        default { error "noble: no role $role" }
    }
}

# Quantities of a device at current density IDW, |VDS|, |VSB| (per unit width or per ID).
proc ::noble::fcamp::q_at {corner dev L vds vsb idw} {
    set vgs [look $corner $dev $L $vds $vsb id_w $idw vgs]
    set q [dict create idw $idw vds $vds vsb $vsb vgs $vgs]
    foreach k {gm_id gds_id gmb_id cgg_w cgd_w cgs_w cdd_w vdsat} {
        dict set q $k [look $corner $dev $L $vds $vsb vgs $vgs $k]
    }
    return $q
}

# Off switch terminal capacitance at a node of voltage V (per switch W, L, both types).
# Sensitivity of the drain current to the length, dlnI/dL (1/m), at fixed VGS, VDS, VSB: a
# forward difference over 5 % of L in the tables (backward at the tables' greatest L).
proc ::noble::fcamp::dlnl {corner dev L vds vsb vgs} {
    set L2 [expr {$L * 1.05}]
    if {[catch {look $corner $dev $L2 $vds $vsb vgs $vgs id_w} i2]} {
        set L2 [expr {$L / 1.05}]
        set i2 [look $corner $dev $L2 $vds $vsb vgs $vgs id_w]
    }
    set i1 [look $corner $dev $L $vds $vsb vgs $vgs id_w]
    return [expr {(log($i2) - log($i1)) / ($L2 - $L)}]
}

# Input-referred offset of the OTA, differential (sigma, V), from the kit's mismatch of the input
# devices, the folding sources and the far-side sources (two of each, one a side; the nmos
# sources split in their IBIAS and CMFB parts, each its own device): each device's drain-current
# sigma (::noble::mismatch::di_rel) times its current, over the input device's gm. The
# cascodes (their mismatch moves their source node, not the current) and the tail (common
# mode) are left out. The amplifier passes the OTA's offset to its output unamplified.
proc ::noble::fcamp::vos_sigma {s} {
    variable mm
    if {![info exists mm]} { set mm [::noble::mismatch::params] }
    set req [dict get $s req]
    set t [dict get $s t]
    set ns [expr {$t eq "nmos" ? "os" : "fs"}]
    set f [dict get $req cmfb_fraction]
    set gm [expr {[dict get $s q in gm_id] * [dict get $s I in]}]
    set v2 0.0
    foreach r {in fs os} {
        set dev [role_dev $t $r]
        set parts [expr {$r eq $ns ? [list [expr {1.0 - $f}] $f] : {1.0}}]
        foreach k $parts {
            set i [expr {$k * [dict get $s I $r]}]
            set di [expr {$i * [::noble::mismatch::di_rel [dict get $mm $dev] [expr {$k * [dict get $s W $r]}] \
                [dict get $s L $r] [dict get $s q $r gm_id] [dict get $s dlnl $r]]}]
            set v2 [expr {$v2 + 2.0 * ($di / $gm) ** 2}]
        }
    }
    return [expr {sqrt($v2)}]
}

proc ::noble::fcamp::c_off {corner dev w L v vdd} {
    return [expr {$w * [::noble::size::c_off_w $corner $dev $L $v $vdd]}]
}

# Mean of f over [-h, h] by Simpson's rule on five points {f(-h) f(-h/2) f(0) f(h/2) f(h)}.
proc ::noble::fcamp::simpson_mean {f} {
    lassign $f a b c d e
    return [expr {($a + 4.0 * $b + 2.0 * $c + 4.0 * $d + $e) / 12.0}]
}

# ---------------------------------------------------------------- formulas

# Gain of the folded cascode's half circuit (see the header).
proc ::noble::fcamp::gain {gm_in gds_in gds_fs gm_fc gmb_fc gds_fc gm_oc gmb_oc gds_oc gds_os} {
    set gmc [expr {$gm_fc + $gmb_fc}]
    set gs [expr {$gds_fs + $gds_in}]
    set gfar [expr {$gds_os * $gds_oc / ($gds_os + $gds_oc + $gm_oc + $gmb_oc)}]
    return [expr {$gm_in / (($gs + $gmc + $gds_fc) * ($gfar + $gds_fc) / ($gmc + $gds_fc) - $gds_fc)}]
}

# Feedback factor of the non-inverting amplifier in amplification: C2 / (C1 + C2 + Cin + Cx).
proc ::noble::fcamp::beta {c1 c2 cin cx} {
    foreach n {c1 c2 cin cx} { ::noble::formulas::_num $n [set $n] nonneg }
    if {$c2 <= 0} { error "noble: c2 must be > 0" }
    return [expr {$c2 / ($c1 + $c2 + $cin + $cx)}]
}

# tau_amp of the non-inverting stage: the general form with C1 + Cin (+ Cx) in the place of
# Cin and C2 in the place of CH: (1/Gm)[Ceq + (1 + Ceq/C2) CL].
proc ::noble::fcamp::tau {gm c1 c2 cin cx cl} {
    return [::noble::formulas::tau_amp $gm [expr {$c1 + $cin + $cx}] $c2 $cl]
}

# Output load in amplification: CL + C2 in series with Ceq.
proc ::noble::fcamp::c_out {c1 c2 cin cx cl} {
    set ceq [expr {$c1 + $cin + $cx}]
    return [expr {$cl + $c2 * $ceq / ($c2 + $ceq)}]
}

# Dynamic error of a differential output step VOD at the end of the amplification phase.
# The pair's differential output current is taken as I_t tanh(x gm/I_t) (exact for a pair in
# weak inversion, where gm/I_t = (gm/ID)/2), x = beta e the input of an error e, so that
# de/dt = -(I_t/C_out) tanh(e/E0), E0 = I_t/(gm beta): slewing for e >> E0, settling with
# tau = C_out/(beta gm) for e << E0. Its solution sinh(e/E0) = sinh(VOD/E0) exp(-t/tau) gives
# the relative error left after t_amp, and the slewing time: the time to bring e to E0.
proc ::noble::fcamp::step_error {vod beta tau itail gm t_amp} {
    set e0 [expr {$itail / ($gm * $beta)}]
    set u0 [expr {$vod / $e0}]
    # sinh(u0) exp(-t/tau), in logs to stay finite for large u0.
    set lns [expr {$u0 > 20 ? $u0 - log(2.0) : log(sinh($u0))}]
    set y [expr {$lns - $t_amp / $tau}]
    set u [expr {$y > 20 ? $y + log(2.0) : log(exp($y) + sqrt(exp(2.0 * $y) + 1.0))}]
    set t_slew [expr {$u0 > 1 ? $tau * ($lns - log(sinh(1.0))) : 0.0}]
    return [list $t_slew [expr {$u * $e0 / $vod}]]
}

# CMFB charge sharing: after a refresh, the stored voltage of the sense caps CC moves toward
# the refresh value by CS/(CC + CS) of the difference each cycle; the error left after N
# cycles is (CC/(CC + CS))^N of the first.
proc ::noble::fcamp::cmfb_residue {cc cs n} {
    ::noble::formulas::_num cc $cc pos
    ::noble::formulas::_num cs $cs pos
    return [expr {pow($cc / ($cc + $cs), $n)}]
}

# ---------------------------------------------------------------- the circuit's state

# Small-signal figures of a state. A state is a dict (state_at for a scan point, predict for
# a design at a corner pair):
#   t (input type), req, I {role current}, W {role W}, q {role quantities at VOUT = VCM},
#   qv {v {fc q oc q}} at VOUT = VCM + v, sw {cx cout ron1 ron3 qcm}, caps {c1 c2 cc cs},
#   c_gcm (the CMFB devices' gate capacitance), cfold, ib, vbn, vcmfb, swing_lo, swing_hi
proc ::noble::fcamp::figures_of {s} {
    set req [dict get $s req]
    set c1 [dict get $s caps c1]
    set c2 [dict get $s caps c2]
    set cc [dict get $s caps cc]
    set I [dict get $s I]
    set W [dict get $s W]
    foreach r {in fs fc oc os tail} {
        set q($r) [dict get $s q $r]
        set g($r) [expr {[dict get $q($r) gm_id] * [dict get $I $r]}]
        set gd($r) [expr {[dict get $q($r) gds_id] * [dict get $I $r]}]
        set gb($r) [expr {[dict get $q($r) gmb_id] * [dict get $I $r]}]
    }
    set gm $g(in)
    # Gain along the swing.
    set av {}
    foreach v [dict keys [dict get $s qv]] {
        set qf [dict get $s qv $v fc]
        set qo [dict get $s qv $v oc]
        set ic [dict get $I fc]
        dict set av $v [gain $gm $gd(in) $gd(fs) [expr {[dict get $qf gm_id] * $ic}] [expr {[dict get $qf gmb_id] * $ic}] \
            [expr {[dict get $qf gds_id] * $ic}] [expr {[dict get $qo gm_id] * $ic}] [expr {[dict get $qo gmb_id] * $ic}] \
            [expr {[dict get $qo gds_id] * $ic}] $gd(os)]
    }
    # The gain at an output offset V of the swing points.
    set av_at [list {av v} {
        dict for {vv a} $av { if {abs($vv - $v) < 1e-6} { return $a } }
        error "noble: no gain at VOUT = VCM + $v"
    }]
    set a0 [apply $av_at $av 0.0]
    set gmc [expr {$g(fc) + $gb(fc)}]
    set gs [expr {$gd(fs) + $gd(in)}]
    set cin [expr {[dict get $W in] * ([dict get $q(in) cgg_w] + [dict get $q(in) cgd_w] * $gm / ($gmc + $gs))}]
    set cx [expr {[dict get $s sw cx] + [dict get $req c_wire_x]}]
    set cl [expr {[dict get $req c_l] + $cc + [dict get $W fc] * [dict get $q(fc) cdd_w] \
                  + [dict get $W oc] * [dict get $q(oc) cdd_w] + [dict get $s sw cout]}]
    set b [beta $c1 $c2 $cin $cx]
    set ta [tau $gm $c1 $c2 $cin $cx $cl]
    set cout [c_out $c1 $c2 $cin $cx $cl]
    set t_amp [::noble::formulas::t_amp [dict get $req f_clk] [dict get $req t_nov] [dict get $req t_edge]]
    set it [dict get $I tail]
    set out [dict create tau $ta beta $b gm $gm cin $cin cx $cx cl_eff $cl c_out $cout a0 $a0 t_lf [expr {$b * $a0}]]
    set pi [expr {acos(-1)}]
    foreach k {1 2} vod [dict get $req v_od] {
        set h [expr {$vod / 2.0}]
        set inv {}
        foreach v [list [expr {-$h}] [expr {-$h / 2}] 0.0 [expr {$h / 2}] $h] {
            lappend inv [expr {1.0 / [apply $av_at $av $v]}]
        }
        set aeff [expr {1.0 / [simpson_mean $inv]}]
        set gst [expr {1.0 / ($b * $aeff)}]
        lassign [step_error $vod $b $ta $it $gm $t_amp] ts gdyn
        # The design's margin on the settling: the same step with tau / tau_margin (and Gm
        # lowered alike), since the specification lets tau stray 25 % from its prediction.
        set tm [dict get $req tau_margin]
        lassign [step_error $vod $b [expr {$ta / $tm}] $it [expr {$gm * $tm}] $t_amp] - gdynm
        dict set out ge_dyn_m_$k $gdynm
        dict set out a_eff_$k $aeff
        dict set out a_sw$k [expr {0.5 * ([apply $av_at $av $h] + [apply $av_at $av [expr {-$h}]])}]
        dict set out ge_static_$k $gst
        dict set out ge_dyn_$k $gdyn
        dict set out gain_err_$k [expr {$gst + $gdyn}]
        if {$k == 2} { dict set out t_slew_2 $ts }
    }
    set cfold [dict get $s cfold]
    set pfold [expr {($gmc + $gs) / $cfold}]
    set wu [expr {1.0 / $ta}]
    set z [expr {$gm / $c2}]
    dict set out slew [expr {$it / $cout}]
    dict set out fu [expr {$wu / (2.0 * $pi)}]
    dict set out p_fold [expr {$pfold / (2.0 * $pi)}]
    dict set out pm_est [expr {90.0 - atan($wu / $pfold) * 180.0 / $pi - atan($wu / $z) * 180.0 / $pi}]
    set ib [dict get $s ib]
    dict set out idd [expr {$it + 2.0 * [dict get $I fc] + 4.0 * $ib}]
    dict set out itail $it
    dict set out icasc [dict get $I fc]
    dict set out ibias $ib
    dict set out vcmfb [dict get $s vcmfb]
    dict set out cm_error [expr {[dict get $s vcmfb] - [dict get $s vbn] + 2.0 * [dict get $s sw qcm] / ($cc + [dict get $s caps cs])}]
    dict set out ktc_c1 [expr {sqrt(2.0) * [::noble::formulas::ktc_noise $c1]}]
    dict set out ron_s1 [dict get $s sw ron1]
    dict set out ron_s3 [dict get $s sw ron3]
    dict set out swing_lo [dict get $s swing_lo]
    dict set out swing_hi [dict get $s swing_hi]
    dict set out vos_sigma [vos_sigma $s]
    dict set out vos_3sigma [expr {3.0 * [dict get $out vos_sigma]}]
    dict set out vgs_in [dict get $q(in) vgs]
    dict set out gmid_in [dict get $q(in) gm_id]
    return $out
}

# ---------------------------------------------------------------- switches

# Switch parasitics of the amplifier at CORNER for switch sizes SW (dict key -> {W L}):
# cx at the summing node, cout_sw at the output, on-resistances with body bias, and qcm, the
# charge (a magnitude) that the CMFB top-plate switch leaves on the caps' top plates when it
# opens (half of it, plus its overlap times the clock swing), with CMFB at VCMFB. The two
# top-plate switches (to IBIAS at the end of the refresh, to CMFB at the end of phase 1) each
# leave about that much on the stored voltage of CC and CS: the output common mode rises by
# 2 qcm/(CC + CS) (an estimate: the bench measures it).
proc ::noble::fcamp::switch_parasitics {corner req sw vcmfb} {
    set vdd [dict get $req vdd]
    set v [dict get $req vcm]
    foreach k {s1n s1p s2n s2p s3n s3p csn csp cst} {
        lassign [dict get $sw $k] w($k) l($k)
    }
    set cx [expr {[c_off $corner nmos $w(s2n) $l(s2n) $v $vdd] + [c_off $corner pmos $w(s2p) $l(s2p) $v $vdd]}]
    set cout [expr {$cx + [c_off $corner nmos $w(csn) $l(csn) $v $vdd] + [c_off $corner pmos $w(csp) $l(csp) $v $vdd]}]
    set par {{a b} {expr {$a * $b / ($a + $b)}}}
    set ron1 [apply $par [::noble::size::ron $corner nmos $w(s1n) $l(s1n) $v $vdd] [::noble::size::ron $corner pmos $w(s1p) $l(s1p) $v $vdd]]
    set ron3 [apply $par [::noble::size::ron $corner nmos $w(s3n) $l(s3n) $v $vdd] [::noble::size::ron $corner pmos $w(s3p) $l(s3p) $v $vdd]]
    # CMFB top-plate switch (nmos) on at VGS = VDD - VCMFB, VSB = VCMFB; its gate swings VDD.
    lassign [::noble::size::channel_charge $corner $w(cst) $l(cst) $vcmfb $vdd $vcmfb] qch cov vth
    set qcm [expr {0.5 * $qch + $cov * $vdd}]
    set ron2 [apply $par [::noble::size::ron $corner nmos $w(s2n) $l(s2n) $v $vdd] [::noble::size::ron $corner pmos $w(s2p) $l(s2p) $v $vdd]]
    return [dict create cx $cx cout $cout ron1 $ron1 ron2 $ron2 ron3 $ron3 qcm $qcm]
}

# Switch sizes of a request: key -> {W L}.
proc ::noble::fcamp::switch_sizes {req} {
    set out [dict create]
    foreach k {s1n s1p s2n s2p s3n s3p csn csp cst} { dict set out $k [dict get $req $k] }
    return $out
}

# ---------------------------------------------------------------- scan candidates

# Densities and voltages of one scan point at the design corner (tt): input type T, input
# L and gm/ID, sources' length LS and cascodes' length LC, sources' and cascodes' gm/ID GSRC,
# GCAS (the request's gmid_src, gmid_casc when not given). Returns a dict, or an error whose
# message says why the point has no operating point.
proc ::noble::fcamp::candidate {req t lin gmid ls lc {gsrc ""} {gcas ""}} {
    if {$gsrc eq ""} { set gsrc [dict get $req gmid_src] }
    if {$gcas eq ""} { set gcas [dict get $req gmid_casc] }
    set corner tt
    set o [other $t]
    set vdd [dict get $req vdd]
    set vcm [dict get $req vcm]
    set mg [dict get $req v_sat_margin]
    foreach dev {nmos pmos} {
        set L [::noble::size::length_in_range $corner $dev $ls]
        set g $gsrc
        set vd [look $corner $dev $L 0.5 0 gm_id $g vdsat]
        set d($dev) [expr {$vd + $mg}]
        set vgs($dev) [look $corner $dev $L $d($dev) 0 gm_id $g vgs]
        set idw($dev) [look $corner $dev $L $d($dev) 0 gm_id $g id_w]
        set lsrc($dev) $L
        set lcas($dev) [::noble::size::length_in_range $corner $dev $lc]
    }
    set lin [::noble::size::length_in_range $corner $t $lin]
    set d_fs $d($o)
    set d_os $d($t)
    # Input pair: tail node from the rail of T, iterated with the body bias.
    set d_nt 0.5
    for {set i 0} {$i < 100} {incr i} {
        set vds_in [expr {$vdd - $d_fs - $d_nt}]
        set vg1 [look $corner $t $lin $vds_in $d_nt gm_id $gmid vgs]
        set new [expr {[dist $t $vcm $vdd] - $vg1}]
        if {$new <= 0.05} { error "no tail headroom: the input pair's |VGS| $vg1 leaves [format %.3f $new] V" }
        if {abs($new - $d_nt) < 1e-7} break
        set d_nt $new
    }
    set d_nt $new
    set vds_in [expr {$vdd - $d_fs - $d_nt}]
    set idw_in [look $corner $t $lin $vds_in $d_nt gm_id $gmid id_w]
    set idw_tail [look $corner $t $lsrc($t) $d_nt 0 vgs $vgs($t) id_w]
    set q(in) [q_at $corner $t $lin $vds_in $d_nt $idw_in]
    set q(tail) [q_at $corner $t $lsrc($t) $d_nt 0 $idw_tail]
    if {$d_nt < [dict get $q(tail) vdsat] + 0.5 * $mg} {
        error "tail out of saturation: VDS [format %.3f $d_nt] < vdsat [format %.3f [dict get $q(tail) vdsat]] + [expr {0.5 * $mg}]"
    }
    if {$vds_in < [dict get $q(in) vdsat] + $mg} {
        error "input pair out of saturation: VDS [format %.3f $vds_in] < vdsat + margin"
    }
    set q(fs) [q_at $corner $o $lsrc($o) $d_fs 0 $idw($o)]
    set q(os) [q_at $corner $t $lsrc($t) $d_os 0 $idw($t)]
    set gc $gcas
    set vds_fc [expr {[dist $o $vcm $vdd] - $d_fs}]
    set vds_oc [expr {[dist $t $vcm $vdd] - $d_os}]
    set idw_fc [look $corner $o $lcas($o) $vds_fc $d_fs gm_id $gc id_w]
    set idw_oc [look $corner $t $lcas($t) $vds_oc $d_os gm_id $gc id_w]
    set q(fc) [q_at $corner $o $lcas($o) $vds_fc $d_fs $idw_fc]
    set q(oc) [q_at $corner $t $lcas($t) $vds_oc $d_os $idw_oc]
    # Swing: each side's output keeps both devices of its stack at vdsat + margin.
    set nc [expr {$t eq "nmos" ? "oc" : "fc"}]
    set pc [expr {$t eq "nmos" ? "fc" : "oc"}]
    set swing_lo [expr {$d(nmos) + [dict get $q($nc) vdsat] + $mg}]
    set swing_hi [expr {$vdd - ($d(pmos) + [dict get $q($pc) vdsat] + $mg)}]
    # Gain along the swing: cascodes at their fixed densities, VDS from the output.
    set qv [swing_q $req $corner $t $lcas($o) $lcas($t) $d_fs $d_os $idw_fc $idw_oc]
    # Least bias-branch current that keeps the mirror devices of the bias network (MB1, MB2,
    # MB4 at the nmos sources' L and VGS; MB3, MB6 at the pmos sources') at w_dev_min.
    set gpc [expr {$t eq "nmos" ? $d_fs + [dict get $q(fc) vgs] : $d_os + [dict get $q(oc) vgs]}]
    set gnc [expr {$t eq "nmos" ? $d_os + [dict get $q(oc) vgs] : $d_fs + [dict get $q(fc) vgs]}]
    set dens {}
    foreach {dev vd} [list nmos $vgs(nmos) nmos [expr {$vdd - $vgs(pmos)}] nmos [expr {$vdd - $gpc}] \
                           pmos $vgs(pmos) pmos [expr {$vdd - $gnc}]] {
        lappend dens [look $corner $dev $lsrc($dev) $vd 0 vgs $vgs($dev) id_w]
    }
    set ib_min [expr {[dict get $req w_dev_min] * [::noble::pick::greatest $dens]}]
    set qq [dict create]
    foreach r {in tail fs fc oc os} { dict set qq $r $q($r) }
    set Ls [dict create in $lin tail $lsrc($t) fs $lsrc($o) fc $lcas($o) oc $lcas($t) os $lsrc($t)]
    set dl [dict create]
    foreach r {in fs os} {
        dict set dl $r [dlnl $corner [role_dev $t $r] [dict get $Ls $r] [dict get $q($r) vds] [dict get $q($r) vsb] [dict get $q($r) vgs]]
    }
    return [dict create t $t lin $lin gmid $gmid ls $ls lc $lc L $Ls dlnl $dl q $qq qv $qv d_fs $d_fs d_os $d_os d_nt $d_nt \
        vgs_src [dict create nmos $vgs(nmos) pmos $vgs(pmos)] d_src [dict create nmos $d(nmos) pmos $d(pmos)] \
        gate_fc [expr {$d_fs + [dict get $q(fc) vgs]}] gate_oc [expr {$d_os + [dict get $q(oc) vgs]}] \
        swing_lo $swing_lo swing_hi $swing_hi ib_min $ib_min]
}

# Output offsets from VCM (per side) at which the gain is taken: five points over each step's
# swing, +-VOD/2.
proc ::noble::fcamp::swing_points {req} {
    set pts {}
    foreach vod [dict get $req v_od] {
        set h [expr {$vod / 2.0}]
        foreach v [list [expr {-$h}] [expr {-$h / 2}] 0.0 [expr {$h / 2}] $h] {
            set v [expr {double($v)}]
            if {$v ni $pts} { lappend pts $v }
        }
    }
    return [lsort -real $pts]
}

# Quantities of the two cascodes (at their densities IDW_FC, IDW_OC) with the output at each
# point of the swing: {v {fc q oc q}}. An error when a cascode would have no VDS left.
proc ::noble::fcamp::swing_q {req corner t lfc loc d_fs d_os idw_fc idw_oc} {
    set o [other $t]
    set vdd [dict get $req vdd]
    set qv [dict create]
    foreach v [swing_points $req] {
        set vout [expr {[dict get $req vcm] + $v}]
        set a [expr {[dist $o $vout $vdd] - $d_fs}]
        set b [expr {[dist $t $vout $vdd] - $d_os}]
        if {$a < 0.05 || $b < 0.05} { error "noble: at $corner the output at [format %.3f $vout] V leaves a cascode no VDS" }
        dict set qv $v fc [q_at $corner $o $lfc $a $d_fs $idw_fc]
        dict set qv $v oc [q_at $corner $t $loc $b $d_os $idw_oc]
    }
    return $qv
}

# Currents of the roles for a tail current IT.
proc ::noble::fcamp::currents {req it} {
    set ii [expr {0.5 * $it}]
    set ic [expr {[dict get $req k_fold] * $ii}]
    return [dict create in $ii tail $it fs [expr {$ii + $ic}] fc $ic oc $ic os $ic]
}

# CMFB caps for the gate capacitance CG of the CMFB devices: CC the larger of cmfb_cc_min and
# cmfb_sense CG/(1 - cmfb_sense) (sense ratio CC/(CC + CG/2) per side at least cmfb_sense), CS = cmfb_cs_ratio CC.
proc ::noble::fcamp::cmfb_caps {req cg} {
    set r [dict get $req cmfb_sense]
    set cc [expr {max([dict get $req cmfb_cc_min], $r * 0.5 * $cg / (1.0 - $r))}]
    return [list $cc [expr {[dict get $req cmfb_cs_ratio] * $cc}]]
}

# The state of candidate CAND at input-pair width W (design corner, caps at their request values).
proc ::noble::fcamp::state_at {req cand w sw} {
    set q [dict get $cand q]
    set it [expr {2.0 * $w * [dict get $q in idw]}]
    set I [currents $req $it]
    set W [dict create]
    dict for {r i} $I { dict set W $r [expr {$i / [dict get $q $r idw]}] }
    set nsrc [expr {[dict get $cand t] eq "nmos" ? "os" : "fs"}]
    set wcm [expr {[dict get $req cmfb_fraction] * [dict get $W $nsrc]}]
    set cg [expr {2.0 * $wcm * [dict get $q $nsrc cgg_w]}]
    lassign [cmfb_caps $req $cg] cc cs
    set c2 [expr {[dict get $req c1] / [dict get $req gain]}]
    set qfc [dict get $q fc]
    set cfold [expr {[dict get $W in] * [dict get $q in cdd_w] + [dict get $W fs] * [dict get $q fs cdd_w] \
        + [dict get $W fc] * ([dict get $qfc cgs_w] + [dict get $qfc cdd_w] - [dict get $qfc cgd_w])}]
    set vbn [dict get $cand vgs_src nmos]
    return [dict create t [dict get $cand t] req $req I $I W $W L [dict get $cand L] dlnl [dict get $cand dlnl] \
        q $q qv [dict get $cand qv] sw $sw caps [dict create c1 [dict get $req c1] c2 $c2 cc $cc cs $cs] c_gcm $cg cfold $cfold \
        ib [expr {max([dict get $req bias_ratio] * $it, [dict get $cand ib_min])}] vbn $vbn vcmfb $vbn \
        swing_lo [dict get $cand swing_lo] swing_hi [dict get $cand swing_hi]]
}

# The rows that a wider input pair helps (gain error and settling), missed at figures F: the
# dynamic errors with tau / tau_margin.
proc ::noble::fcamp::speed_misses {f req} {
    set m [dict get $req margin]
    set out {}
    foreach k {1 2} {
        if {[dict get $f ge_static_$k] + [dict get $f ge_dyn_m_$k] > $m * [dict get $req gain_error_max]} { lappend out "gain_err_$k" }
        if {[dict get $f ge_dyn_m_$k] > [dict get $req settling]} { lappend out "ge_dyn_$k" }
    }
    return $out
}

# Every row of the request, with its margin, missed at figures F (an empty list: all met).
# The specification's limits that the predicted figures F of one corner pair miss (no design
# margin): gain errors, phase margin estimate, current, common-mode error, and the noise and the
# offset, which the scan does not hold (the noise is set by the capacitors the request gives:
# too much of it asks for a larger C1). Returns a list of "figure value" texts.
proc ::noble::fcamp::limit_misses {f req} {
    set bad {}
    foreach k {1 2} {
        if {[dict get $f gain_err_$k] > [dict get $req gain_error_max]} { lappend bad "gain_err_$k [format %.3g [dict get $f gain_err_$k]]" }
    }
    if {[dict get $f pm_est] < [dict get $req pm_min]} { lappend bad "pm_est [format %.1f [dict get $f pm_est]]" }
    if {[dict get $f idd] > [dict get $req i_max]} { lappend bad "idd [::noble::size::si [dict get $f idd]]A" }
    if {abs([dict get $f cm_error]) > [dict get $req cm_error_max]} { lappend bad "cm_error [format %.3g [dict get $f cm_error]]" }
    if {[dict get $f noise] > [dict get $req noise_max]} { lappend bad "noise [::noble::size::si [dict get $f noise]]V (raise c1)" }
    if {[dict get $f vos_3sigma] > [dict get $req offset_max]} { lappend bad "vos_3sigma [::noble::size::si [dict get $f vos_3sigma]]V" }
    return $bad
}

# The offset row of the sizing: 3 sigma at most margin x offset_max.
proc ::noble::fcamp::misses_offset {f req} {
    if {[dict get $f vos_3sigma] > [dict get $req margin] * [dict get $req offset_max]} { return offset }
    return {}
}

proc ::noble::fcamp::misses {f req} {
    set m [dict get $req margin]
    set out [speed_misses $f $req]
    if {[dict get $f pm_est] < [dict get $req pm_min] + [dict get $req pm_margin]} { lappend out pm }
    if {[dict get $f idd] > $m * [dict get $req i_max]} { lappend out idd }
    if {abs([dict get $f cm_error]) > $m * [dict get $req cm_error_max]} { lappend out cm_error }
    lappend out {*}[misses_offset $f $req]
    set vcm [dict get $req vcm]
    set h [expr {[::noble::pick::greatest [dict get $req v_od]] / 2.0}]
    if {[dict get $f swing_lo] > $vcm - $h || [dict get $f swing_hi] < $vcm + $h} { lappend out swing }
    return $out
}

# Bisection on the input pair's W: the least W in [w_min, w_max] that meets the gain error
# and settling with their margin (a wider pair settles faster until its own capacitance
# dominates); the other rows are judged at that W. Returns {status W figures misses}.
proc ::noble::fcamp::search_w {req cand sw} {
    set ok [list apply {{req cand sw w} {
        set f [::noble::fcamp::figures_of [::noble::fcamp::state_at $req $cand $w $sw]]
        return [expr {[llength [::noble::fcamp::speed_misses $f $req]] == 0}]
    }} $req $cand $sw]
    lassign [::noble::size::bisect [dict get $req w_min] [dict get $req w_max] $ok] status w
    set f [figures_of [state_at $req $cand $w $sw]]
    return [list $status $w $f [misses $f $req]]
}

# ---------------------------------------------------------------- scan and choice

# Scan points: stage 1, every input type, input L and gm/ID, sources' and cascodes' length, at
# the request's gmid_src and gmid_casc; stage 2, at the input type and L of stage 1's least
# current, the input gm/ID within two steps of its own, every sources' and cascodes' length and
# every gm/ID of gmid_src_scan and gmid_casc_scan. Each point: {t L gmid ls lc gs gc}.
proc ::noble::fcamp::stage1_points {req} {
    lassign [dict get $req gmid_in] g0 g1 gs
    set n [expr {int(floor(($g1 - $g0) / $gs + 1e-9))}]
    set pts {}
    foreach t [dict get $req inputs] {
        foreach lin [dict get $req l_in] {
            for {set i 0} {$i <= $n} {incr i} {
                foreach ls [dict get $req l_src] {
                    foreach lc [dict get $req l_casc] {
                        lappend pts [list $t $lin [expr {$g0 + $i * $gs}] $ls $lc [dict get $req gmid_src] [dict get $req gmid_casc]]
                    }
                }
            }
        }
    }
    return $pts
}

proc ::noble::fcamp::stage2_points {req best seen} {
    lassign [dict get $req gmid_in] g0 g1 gs
    set pts {}
    for {set k -2} {$k <= 2} {incr k} {
        set g [expr {[dict get $best gmid] + $k * $gs}]
        if {$g < $g0 - 1e-9 || $g > $g1 + 1e-9} continue
        foreach ls [dict get $req l_src] {
            foreach lc [dict get $req l_casc] {
                foreach a [dict get $req gmid_src_scan] {
                    foreach c [dict get $req gmid_casc_scan] {
                        set p [list [dict get $best t] [dict get $best L] $g $ls $lc $a $c]
                        if {$p ni $seen} { lappend pts $p }
                    }
                }
            }
        }
    }
    return $pts
}

# Scan rows of the points PTS (see stage1_points).
proc ::noble::fcamp::scan_points {req pts stage} {
    set rows {}
    foreach p $pts {
        lassign $p t lin g ls lc gsrc gcas
        set row [dict create t $t L $lin gmid $g ls $ls lc $lc gs $gsrc gc $gcas stage $stage]
        if {[catch {candidate $req $t $lin $g $ls $lc $gsrc $gcas} cand]} {
            dict set row status skip
            dict set row why $cand
            lappend rows $row
            continue
        }
        set sw [switch_parasitics tt $req [switch_sizes $req] [dict get $cand vgs_src nmos]]
        lassign [search_w $req $cand $sw] status w f miss
        dict set row status $status
        dict set row W $w
        dict set row f $f
        dict set row cand $cand
        dict set row sw $sw
        if {$status ne "none" && [llength $miss]} {
            dict set row status miss
            dict set row why "misses [join $miss {, }]"
        }
        lappend rows $row
    }
    return $rows
}

# The whole scan: stage 1, then stage 2 around stage 1's least current (when a row meets the
# request). Returns the rows of both stages.
proc ::noble::fcamp::scan {req} {
    set p1 [stage1_points $req]
    set rows [scan_points $req $p1 1]
    set cur [dict create]
    set i 0
    foreach r $rows {
        if {[dict get $r status] in {ok low high}} { dict set cur $i [dict get $r f idd] }
        incr i
    }
    if {![dict size $cur]} { return $rows }
    set best [lindex $rows [::noble::pick::worst_key $cur min]]
    lappend rows {*}[scan_points $req [stage2_points $req $best $p1] 2]
    return $rows
}

# The least-current row of input type T that meets every row, or "" when none does.
proc ::noble::fcamp::best_of {rows t} {
    set cur [dict create]
    set i 0
    foreach r $rows {
        if {[dict get $r t] eq $t && [dict get $r status] in {ok low high}} { dict set cur $i [dict get $r f idd] }
        incr i
    }
    if {![dict size $cur]} { return "" }
    return [lindex $rows [::noble::pick::worst_key $cur min]]
}

# Choose among the scan rows: the least supply current of each input type, then the lesser
# of the two. Returns {row why}; an error when no row meets the request or when the chosen
# input pair's W, L or gm/ID sits at a bound of its search that could be widened.
proc ::noble::fcamp::choose {rows req} {
    set best [dict create]
    foreach t [dict get $req inputs] {
        set b [best_of $rows $t]
        if {$b ne ""} { dict set best $t $b }
    }
    if {![dict size $best]} {
        error "noble: no scan point meets every row of the request (gain error, settling, phase margin, current, common mode, swing with their margins) for W in \[[::noble::size::um [dict get $req w_min]], [::noble::size::um [dict get $req w_max]]\]"
    }
    set cur [dict map {t r} $best {dict get $r f idd}]
    set t [::noble::pick::worst_key $cur min]
    set r [dict get $best $t]
    set why "input $t kept: the least supply current that meets every row, [::noble::size::si [dict get $cur $t]]A"
    foreach u [dict keys $cur] {
        if {$u ne $t} { append why " against [::noble::size::si [dict get $cur $u]]A with a $u input" }
    }
    foreach u [dict get $req inputs] {
        if {![dict exists $cur $u]} { append why "; no $u-input point meets every row" }
    }
    set what "input pair ($t, L [::noble::size::um [dict get $r L]], gm/ID [dict get $r gmid])"
    switch -- [dict get $r status] {
        low  { error "noble: the chosen $what W = [::noble::size::um [dict get $r W]] sits at the lower search bound w_min: widen the search" }
        high { error "noble: the chosen $what W = [::noble::size::um [dict get $r W]] sits at the upper search bound w_max: widen the search" }
    }
    set notes [bound_notes $r $req $rows]
    return [list $r $why $notes]
}

# The chosen input pair's L and gm/ID against the bounds of their scans: an error at a bound
# that the request could widen; at a bound that the tables set (the least length of the
# device, the gm/ID peak) a note that says so.
proc ::noble::fcamp::bound_notes {r req rows} {
    set notes {}
    set ls [lsort -real [dict get $req l_in]]
    set L [dict get $r L]
    set t [dict get $r t]
    set tl [::noble::tables::lengths [dict get $req grid] tt $t]
    if {[llength $ls] > 1 && abs($L - [lindex $ls 0]) < 1e-12} {
        if {abs($L - [lindex $tl 0]) < 1e-12} {
            lappend notes "the input pair's L is the least length of the scan, which is the least length of sg13_hv_$t in the tables (the kit's minimum): the scan cannot reach below it"
        } else {
            error "noble: the chosen input pair's L [::noble::size::um $L] is the least length of l_in: widen the scan"
        }
    }
    if {[llength $ls] > 1 && abs($L - [lindex $ls end]) < 1e-12} {
        error "noble: the chosen input pair's L [::noble::size::um $L] is the greatest length of l_in: widen the scan"
    }
    lassign [dict get $req gmid_in] g0 g1 gs
    set g [dict get $r gmid]
    if {abs($g - $g0) < 1e-9} { error "noble: the chosen gm/ID $g is the lowest of gmid_in: widen the scan" }
    if {$g + $gs > $g1 + 1e-9} {
        error "noble: the chosen gm/ID $g is the highest of gmid_in: widen the scan"
    }
    set next [expr {$g + $gs}]
    foreach o $rows {
        if {[dict get $o t] eq $t && abs([dict get $o L] - $L) < 1e-12 && abs([dict get $o gmid] - $next) < 1e-9
            && [dict get $o ls] == [dict get $r ls] && [dict get $o lc] == [dict get $r lc]
            && [dict get $o gs] == [dict get $r gs] && [dict get $o gc] == [dict get $r gc] && [dict get $o status] eq "skip"} {
            lappend notes "the next gm/ID of the scan ($next) has no operating point at this L: [dict get $o why]"
        }
    }
    return $notes
}

# ---------------------------------------------------------------- the design

# A device record: model, total W, L, fingers, m. UNITS: the fingers are made a multiple of
# it (the fewest fingers of at most w_finger each, raised to the next multiple, the finger
# width rounded up to the grid).
proc ::noble::fcamp::device {dev w L req {units 1}} {
    lassign [::noble::size::fingers $w [dict get $req w_finger] [dict get $req w_grid]] wt ng
    if {$ng % $units} {
        set ng [expr {($ng / $units + 1) * $units}]
        set gs [dict get $req w_grid]
        set wf [expr {ceil($w / $ng / $gs - 1e-6) * $gs}]
        set wt [expr {$ng * $wf}]
    }
    return [dict create model sg13_hv_$dev w $wt l $L ng $ng m 1]
}

# Width of a bias diode or mirror device of current I at |VGS| VG, |VDS| VD; when it would
# come out below w_dev_min, the length doubles (inside the tables) until it does not.
proc ::noble::fcamp::bias_device {dev L vg vd i req} {
    set tl [::noble::tables::lengths [dict get $req grid] tt $dev]
    while 1 {
        set w [expr {$i / [look tt $dev $L $vd 0 vgs $vg id_w]}]
        if {$w >= [dict get $req w_dev_min] || 2.0 * $L > [lindex $tl end]} break
        set L [expr {2.0 * $L}]
    }
    return [device $dev [expr {max($w, [dict get $req w_dev_min])}] $L $req]
}

# The design of a chosen scan row: every device, the reference current, the capacitors.
proc ::noble::fcamp::design {req row} {
    set cand [dict get $row cand]
    set t [dict get $cand t]
    set o [other $t]
    set st [state_at $req $cand [dict get $row W] [dict get $row sw]]
    set W [dict get $st W]
    set Ls [dict get $cand L]
    set devs [dict create]
    set f [dict get $req cmfb_fraction]
    variable layout_units
    foreach r {in tail fs fc oc os} {
        set dev [role_dev $t $r]
        set w [dict get $W $r]
        if {($r eq "os" && $t eq "nmos") || ($r eq "fs" && $t eq "pmos")} {
            dict set devs ${r}_fix [device $dev [expr {(1.0 - $f) * $w}] [dict get $Ls $r] $req [dict get $layout_units ${r}_fix]]
            dict set devs ${r}_cm [device $dev [expr {$f * $w}] [dict get $Ls $r] $req [dict get $layout_units ${r}_cm]]
        } else {
            dict set devs $r [device $dev $w [dict get $Ls $r] $req [dict get $layout_units $r]]
        }
    }
    set vdd [dict get $req vdd]
    set ib [dict get $st ib]
    set vbn [dict get $cand vgs_src nmos]
    set vbp [dict get $cand vgs_src pmos]
    set g_pc [dict get $cand [expr {$t eq "nmos" ? "gate_fc" : "gate_oc"}]]
    set g_nc [dict get $cand [expr {$t eq "nmos" ? "gate_oc" : "gate_fc"}]]
    set lns [dict get $Ls [expr {$t eq "nmos" ? "os" : "fs"}]]
    set lps [dict get $Ls [expr {$t eq "nmos" ? "fs" : "os"}]]
    set lnc [dict get $Ls [expr {$t eq "nmos" ? "oc" : "fc"}]]
    set lpc [dict get $Ls [expr {$t eq "nmos" ? "fc" : "oc"}]]
    dict set devs b1 [bias_device nmos $lns $vbn $vbn $ib $req]
    dict set devs b2 [bias_device nmos $lns $vbn [expr {$vdd - $vbp}] $ib $req]
    dict set devs b3 [bias_device pmos $lps $vbp $vbp $ib $req]
    dict set devs b4 [bias_device nmos $lns $vbn [expr {$vdd - $g_pc}] $ib $req]
    dict set devs b5 [bias_device pmos $lpc $g_pc $g_pc $ib $req]
    dict set devs b6 [bias_device pmos $lps $vbp [expr {$vdd - $g_nc}] $ib $req]
    dict set devs b7 [bias_device nmos $lnc $g_nc $g_nc $ib $req]
    # The mirror devices must share the length of the devices they mirror.
    foreach {b ref} {b1 lns b2 lns b4 lns b3 lps b6 lps} {
        if {abs([dict get $devs $b l] - [set $ref]) > 1e-12} {
            error "noble: bias device [string toupper $b] needs a length other than its mirror's ([::noble::size::um [set $ref]]): raise bias_ratio"
        }
    }
    # Switches.
    dict for {k wl} [switch_sizes $req] {
        lassign $wl w L
        set dev [expr {[string index $k end] eq "p" ? "pmos" : "nmos"}]
        dict set devs sw_$k [device $dev $w [::noble::size::length_in_range tt $dev $L] $req]
    }
    # Capacitors: C2 one unit, C1 gain units; CC and CS squares at the typical density.
    set gs [dict get $req w_grid]
    set g [dict get $req gain]
    if {abs($g - round($g)) > 1e-9 || $g < 1} { error "noble: gain $g must be a whole number of unit capacitors" }
    set unit [::noble::size::ch_side [expr {[dict get $req c1] / $g}] $gs]
    set caps [dict get $st caps]
    set cc [::noble::size::ch_side [dict get $caps cc] $gs]
    set cs [::noble::size::ch_side [dict get $caps cs] $gs]
    return [dict create t $t devices $devs ibias [::noble::size::on_grid $ib 1e-9] unit $unit m1 [expr {int(round($g))}] \
        cc_side $cc cs_side $cs cand $cand W_in [dict get $row W] itail_design [dict get $st I tail]]
}

# ---------------------------------------------------------------- prediction at a corner pair

proc ::noble::fcamp::w_of {des key} { return [dict get $des devices $key w] }
proc ::noble::fcamp::l_of {des key} { return [dict get $des devices $key l] }

# Predicted figures of DESIGN at corner pair PAIR with the reference current fixed.
proc ::noble::fcamp::predict {req des pair} {
    variable corners
    lassign [dict get $corners $pair] mc cap
    set t [dict get $des t]
    set o [other $t]
    set vdd [dict get $req vdd]
    set vcm [dict get $req vcm]
    set ib [dict get $des ibias]
    set dv ::noble::size::diode_vgs
    set vbn [$dv $mc nmos [l_of $des b1] id_w [expr {$ib / [w_of $des b1]}]]
    set vbp [dict get $des cand vgs_src pmos]
    set g_pc [dict get $des cand [expr {$t eq "nmos" ? "gate_fc" : "gate_oc"}]]
    set g_nc [dict get $des cand [expr {$t eq "nmos" ? "gate_oc" : "gate_fc"}]]
    for {set i 0} {$i < 50} {incr i} {
        set old [list $vbp $g_pc $g_nc]
        set i2 [expr {[w_of $des b2] * [look $mc nmos [l_of $des b2] [expr {$vdd - $vbp}] 0 vgs $vbn id_w]}]
        set vbp [$dv $mc pmos [l_of $des b3] id_w [expr {$i2 / [w_of $des b3]}]]
        set i4 [expr {[w_of $des b4] * [look $mc nmos [l_of $des b4] [expr {$vdd - $g_pc}] 0 vgs $vbn id_w]}]
        set g_pc [$dv $mc pmos [l_of $des b5] id_w [expr {$i4 / [w_of $des b5]}]]
        set i6 [expr {[w_of $des b6] * [look $mc pmos [l_of $des b6] [expr {$vdd - $g_nc}] 0 vgs $vbp id_w]}]
        set g_nc [$dv $mc nmos [l_of $des b7] id_w [expr {$i6 / [w_of $des b7]}]]
        set ch 0.0
        foreach a $old b [list $vbp $g_pc $g_nc] { set ch [expr {max($ch, abs($a - $b))}] }
        if {$ch < 1e-9} break
    }
    if {$ch >= 1e-6} { error "noble: the bias network at $pair did not converge" }
    set vg [dict create nmos $vbn pmos $vbp]
    set gate_fc [expr {$o eq "pmos" ? $g_pc : $g_nc}]
    set gate_oc [expr {$t eq "pmos" ? $g_pc : $g_nc}]
    set d [dict get $des devices]
    set ns [expr {$t eq "nmos" ? "os" : "fs"}]
    set wfix [dict get $d ${ns}_fix w]
    set wcm [dict get $d ${ns}_cm w]
    set lns [dict get $d ${ns}_fix l]
    foreach r {in tail fc oc} { set W($r) [dict get $d $r w]; set L($r) [dict get $d $r l] }
    if {$t eq "nmos"} {
        set W(fs) [dict get $d fs w]; set L(fs) [dict get $d fs l]
        set W(os) [expr {$wfix + $wcm}]; set L(os) $lns
    } else {
        set W(os) [dict get $d os w]; set L(os) [dict get $d os l]
        set W(fs) [expr {$wfix + $wcm}]; set L(fs) $lns
    }
    set d_nt [dict get $des cand d_nt]
    set d_fs [dict get $des cand d_fs]
    set d_os [dict get $des cand d_os]
    for {set i 0} {$i < 200} {incr i} {
        set it [expr {$W(tail) * [look $mc $t $L(tail) $d_nt 0 vgs [dict get $vg $t] id_w]}]
        set ii [expr {0.5 * $it}]
        set vg1 [look $mc $t $L(in) [expr {$vdd - $d_fs - $d_nt}] $d_nt id_w [expr {$ii / $W(in)}] vgs]
        set n_nt [expr {[dist $t $vcm $vdd] - $vg1}]
        if {$t eq "nmos"} {
            set ifs [expr {$W(fs) * [look $mc $o $L(fs) $d_fs 0 vgs [dict get $vg $o] id_w]}]
            set ic [expr {$ifs - $ii}]
        } else {
            set ic [expr {$W(os) * [look $mc $t $L(os) $d_os 0 vgs [dict get $vg $t] id_w]}]
            set ifs [expr {$ic + $ii}]
        }
        if {$ic <= 0} { error "noble: at $pair the folding sources carry less than the input device" }
        set vgfc [look $mc $o $L(fc) [expr {[dist $o $vcm $vdd] - $d_fs}] $d_fs id_w [expr {$ic / $W(fc)}] vgs]
        set vgoc [look $mc $t $L(oc) [expr {[dist $t $vcm $vdd] - $d_os}] $d_os id_w [expr {$ic / $W(oc)}] vgs]
        set n_fs [expr {$gate_fc - $vgfc}]
        set n_os [expr {$gate_oc - $vgoc}]
        set ch [expr {abs($n_nt - $d_nt) + abs($n_fs - $d_fs) + abs($n_os - $d_os)}]
        set d_nt [expr {0.5 * ($d_nt + $n_nt)}]
        set d_fs [expr {0.5 * ($d_fs + $n_fs)}]
        set d_os [expr {0.5 * ($d_os + $n_os)}]
        if {$ch < 1e-8} break
    }
    if {$ch >= 1e-6} { error "noble: operating point at $pair did not converge" }
    # The CMFB part carries what the nmos sources' fixed part does not.
    set dn [expr {$t eq "nmos" ? $d_os : $d_fs}]
    set need [expr {$t eq "nmos" ? $ic : $ifs}]
    set ifix [expr {$wfix * [look $mc nmos $lns $dn 0 vgs $vbn id_w]}]
    if {$need - $ifix <= 0} { error "noble: at $pair the CMFB devices would have to carry [::noble::size::si [expr {$need - $ifix}]]A: out of range" }
    set vcmfb [look $mc nmos $lns $dn 0 id_w [expr {($need - $ifix) / $wcm}] vgs]
    set I [dict create in $ii tail $it fs $ifs fc $ic oc $ic os $ic]
    set vds(in) [expr {$vdd - $d_fs - $d_nt}]; set vsb(in) $d_nt
    set vds(tail) $d_nt; set vsb(tail) 0
    set vds(fs) $d_fs; set vsb(fs) 0
    set vds(os) $d_os; set vsb(os) 0
    set vds(fc) [expr {[dist $o $vcm $vdd] - $d_fs}]; set vsb(fc) $d_fs
    set vds(oc) [expr {[dist $t $vcm $vdd] - $d_os}]; set vsb(oc) $d_os
    set q [dict create]
    set Wd [dict create]
    foreach r {in tail fs fc oc os} {
        dict set q $r [q_at $mc [role_dev $t $r] $L($r) $vds($r) $vsb($r) [expr {[dict get $I $r] / $W($r)}]]
        dict set Wd $r $W($r)
    }
    set qv [swing_q $req $mc $t $L(fc) $L(oc) $d_fs $d_os [expr {$ic / $W(fc)}] [expr {$ic / $W(oc)}]]
    set mg [dict get $req v_sat_margin]
    set nc [expr {$t eq "nmos" ? "oc" : "fc"}]
    set pc [expr {$t eq "nmos" ? "fc" : "oc"}]
    set dsrc [dict create $t $d_os $o $d_fs]
    set swing_lo [expr {[dict get $dsrc nmos] + [dict get $q $nc vdsat] + $mg}]
    set swing_hi [expr {$vdd - ([dict get $dsrc pmos] + [dict get $q $pc vdsat] + $mg)}]
    set unit [::noble::size::ch_value $cap [dict get $des unit] [dict get $des unit]]
    set cc [::noble::size::ch_value $cap [dict get $des cc_side] [dict get $des cc_side]]
    set cs [::noble::size::ch_value $cap [dict get $des cs_side] [dict get $des cs_side]]
    set sw [switch_parasitics $mc $req [switch_sizes $req] $vcmfb]
    set qcm [dict get $q $ns]
    set cg [expr {2.0 * $wcm * [look $mc nmos $lns $dn 0 vgs $vcmfb cgg_w]}]
    set qfc [dict get $q fc]
    set cfold [expr {$W(in) * [dict get $q in cdd_w] + $W(fs) * [dict get $q fs cdd_w] \
        + $W(fc) * ([dict get $qfc cgs_w] + [dict get $qfc cdd_w] - [dict get $qfc cgd_w])}]
    set Ld [dict create]
    set dl [dict create]
    foreach r {in tail fs fc oc os} { dict set Ld $r $L($r) }
    foreach r {in fs os} {
        set qr [dict get $q $r]
        dict set dl $r [dlnl $mc [role_dev $t $r] $L($r) [dict get $qr vds] [dict get $qr vsb] [dict get $qr vgs]]
    }
    set s [dict create t $t req $req I $I W $Wd L $Ld dlnl $dl q $q qv $qv sw $sw \
        caps [dict create c1 [expr {[dict get $des m1] * $unit}] c2 $unit cc $cc cs $cs] c_gcm $cg cfold $cfold \
        ib $ib vbn $vbn vcmfb $vcmfb swing_lo $swing_lo swing_hi $swing_hi]
    set f [figures_of $s]
    # The OTA's drain-current noise at one output: the input device's, the folding source's and
    # the far side's source (both of its parts), the channel thermal noise sid of the tables (the
    # kit's PSP model gives it whole in the operating point; ngspice's .noise reports it split
    # into an idid and an igig entry, which the benches add).
    set s_io 0.0
    foreach r {in fs os} {
        set qr [dict get $q $r]
        set sw_r [look $mc [role_dev $t $r] $L($r) [dict get $qr vds] [dict get $qr vsb] vgs [dict get $qr vgs] sid_w]
        set s_io [expr {$s_io + $sw_r * $W($r)}]
    }
    set f [dict merge $f [noise_of $s $f $s_io]]
    dict set f area_ota [area_ota $des $req]
    return $f
}

# Estimated area of the OTA block (the OTA, its bias and its SC CMFB with the CMFB caps), until
# its layout gives the real one: each MOS device as ng fingers of pitch L + area_sd (a source or
# drain strip) by W/ng + 2 area_edge, the sum times area_wiring (wiring, wells and guard rings),
# plus each CMFB cap as a square of its side + area_mim_space. The constants are the project's
# rule of thumb for this kit's thick-oxide devices, not measured on a layout.
proc ::noble::fcamp::area_ota {des req} {
    set sd 1.0e-6
    set edge 0.3e-6
    set wiring 2.5
    set mim_space 1.2e-6
    # devices of the OTA block and how many of each (both sides of the pair)
    set count {in 2 tail 1 fs 2 fc 2 oc 2 os_fix 2 os_cm 2 b1 1 b2 1 b3 1 b4 1 b5 1 b6 1 b7 1
               sw_cst 4 sw_csn 2 sw_csp 2}
    set a 0.0
    dict for {k n} $count {
        set d [dict get $des devices $k]
        set ng [dict get $d ng]
        set w [dict get $d w]
        set l [dict get $d l]
        set a [expr {$a + $n * ($ng * ($l + $sd) + $sd) * ($w / $ng + 2.0 * $edge)}]
    }
    set a [expr {$a * $wiring}]
    foreach k {cc_side cc_side cs_side cs_side} {
        set a [expr {$a + ([dict get $des $k] + $mim_space) ** 2}]
    }
    return $a
}

# Noise terms of a state S with figures F (::noble::noise::terms, input-referred and
# differential) and the OTA's output noise density S_IO (A^2/Hz, one side). The output node
# holds CL' in both phases and CS too in the sampling phase (the CMFB's refresh cap hangs on the
# output then, its far plate on CMFB, a differential ground).
proc ::noble::fcamp::noise_of {s f s_io} {
    set sw [dict get $s sw]
    set p [dict create c1 [dict get $s caps c1] c2 [dict get $s caps c2] \
        cp [expr {[dict get $f cin] + [dict get $f cx]}] \
        co1 [expr {[dict get $f cl_eff] + [dict get $s caps cs]}] co2 [dict get $f cl_eff] \
        gm [dict get $f gm] go [expr {[dict get $f gm] / [dict get $f a0]}] \
        r1 [dict get $sw ron1] r2 [dict get $sw ron2] r3 [dict get $sw ron3] s_io $s_io \
        t $::noble::formulas::t_nom]
    set out [::noble::noise::terms $p]
    dict set out s_io $s_io
    dict set out ron_s2 [dict get $sw ron2]
    return $out
}

# ---------------------------------------------------------------- the whole step

# Size for request REQ. Returns a dict: design, scan, chosen, why, notes, predicted
# (corner pair -> figures), t_amp.
proc ::noble::fcamp::size {req} {
    variable corners
    ::noble::size::begin $req
    set rows [scan $req]
    lassign [choose $rows $req] chosen why notes
    set des [design $req $chosen]
    set pred [dict create]
    dict for {pair -} $corners { dict set pred $pair [predict $req $des $pair] }
    # Every corner pair must meet the specification's limits (without the design margin).
    dict for {pair f} $pred {
        set bad [limit_misses $f $req]
        if {[llength $bad]} { error "noble: the design misses at $pair: [join $bad {, }]" }
    }
    return [dict create design $des scan $rows chosen $chosen why $why notes $notes predicted $pred \
        t_amp [::noble::formulas::t_amp [dict get $req f_clk] [dict get $req t_nov] [dict get $req t_edge]]]
}

# ---------------------------------------------------------------- schematic values

# Instances of the two schematics and the design record each takes its size from.
#   OTA (nmos input, as drawn): roles; the amplifier: switches and capacitors.
proc ::noble::fcamp::instance_map {} {
    return {
        ota {
            M1 in M2 in M0 tail M3 fs M4 fs M5 fc M6 fc M7 oc M8 oc
            M9 os_fix M10 os_fix M11 os_cm M12 os_cm
            MB1 b1 MB2 b2 MB3 b3 MB4 b4 MB5 b5 MB6 b6 MB7 b7
            MSA1N sw_csn MSA1P sw_csp MSB1 sw_cst MSC1N sw_csn MSC1P sw_csp MSD1 sw_cst
            MSA2N sw_csn MSA2P sw_csp MSB2 sw_cst MSC2N sw_csn MSC2P sw_csp MSD2 sw_cst
            CC1 cap_cc CC2 cap_cc CS1 cap_cs CS2 cap_cs
            MDI dummy_in MDF dummy_fs MDC dummy_fc MDO dummy_oc MDS dummy_os_fix MDM dummy_os_cm
        }
        amp {
            MS1PN sw_s1n MS1PP sw_s1p MS2PN sw_s2n MS2PP sw_s2p MS3PN sw_s3n MS3PP sw_s3p
            MS1NN sw_s1n MS1NP sw_s1p MS2NN sw_s2n MS2NP sw_s2p MS3NN sw_s3n MS3NP sw_s3p
            C1P cap_c1 C1N cap_c1 C2P cap_c2 C2N cap_c2
        }
    }
}

# Values the sizing writes: {ota {INST {key value ...}} amp {...}}. The OTA schematic is
# drawn for the nmos input: a design with the pmos input is an error here.
proc ::noble::fcamp::schematic_props {des} {
    if {[dict get $des t] ne "nmos"} {
        error "noble: the OTA schematic is drawn for an nmos input; the sizing kept a [dict get $des t] input"
    }
    set um ::noble::size::um
    variable layout_dummies
    set caps [dict create \
        cap_c1 [list w [$um [dict get $des unit]] l [$um [dict get $des unit]] m [dict get $des m1]] \
        cap_c2 [list w [$um [dict get $des unit]] l [$um [dict get $des unit]] m 1] \
        cap_cc [list w [$um [dict get $des cc_side]] l [$um [dict get $des cc_side]] m 1] \
        cap_cs [list w [$um [dict get $des cs_side]] l [$um [dict get $des cs_side]] m 1]]
    set out [dict create]
    dict for {sch map} [instance_map] {
        foreach {inst key} $map {
            if {[dict exists $caps $key]} {
                dict set out $sch $inst [dict get $caps $key]
            } elseif {[string match dummy_* $key]} {
                # the layout's dummies of a role: N units of one finger each, the finger width
                # and length of the role's devices, written as one device of N fingers
                set role [string range $key 6 end]
                set d [dict get $des devices $role]
                set n [dict get $layout_dummies $role]
                set wf [expr {[dict get $d w] / [dict get $d ng]}]
                dict set out $sch $inst [list w [$um [expr {$n * $wf}]] l [$um [dict get $d l]] ng $n m 1]
            } else {
                set d [dict get $des devices $key]
                dict set out $sch $inst [list w [$um [dict get $d w]] l [$um [dict get $d l]] ng [dict get $d ng] m [dict get $d m]]
            }
        }
    }
    return $out
}

# ---------------------------------------------------------------- outputs

# Pins of the amplifier, in the declared order, with what each is (the CACE datasheet).
proc ::noble::fcamp::pins {} {
    return {
        VDD   {power  inout  "supply, 3.3 V"}
        VSS   {ground inout  "ground"}
        VINP  {signal input  "positive input"}
        VINN  {signal input  "negative input"}
        VOUTP {signal output "positive output"}
        VOUTN {signal output "negative output"}
        VCM   {signal input  "common-mode reference, 1.65 V (S3's and the CMFB's refresh level)"}
        IBIAS {signal input  "reference current input (the bench's ideal source from VDD)"}
        PHI1  {digital input "sampling phase: S1 nmos and the CMFB's phase-1 switches"}
        PHI1B {digital input "sampling phase inverted: S1 pmos"}
        PHI1E {digital input "early sampling phase: S2 nmos (opens before PHI1)"}
        PHI1EB {digital input "early sampling phase inverted: S2 pmos"}
        PHI2  {digital input "amplification phase: S3 nmos and the CMFB's refresh"}
        PHI2B {digital input "amplification phase inverted: S3 pmos"}
    }
}

# predicted.txt of the amplifier.
proc ::noble::fcamp::predicted_text {res reqname} {
    variable figures
    variable corners
    set head "# noble-settle size $reqname: figures predicted from the gm/ID tables, per corner pair\n"
    append head "# (MOS corner of cornerMOShv with the cap corner of cornerCAP), at the design's fixed reference current.\n"
    return [::noble::size::figures_text $head $figures [dict keys $corners] [dict get $res predicted]]
}

# predicted.txt of the OTA alone (its own benches and spec): the gains along the swing and
# the supply current, per corner pair.
proc ::noble::fcamp::ota_predicted_text {res reqname ota} {
    variable figures
    variable corners
    set head "# noble-settle size $reqname: figures of the OTA $ota predicted from the gm/ID tables, per corner pair\n"
    append head "# (the amplifier's sizing; the OTA's own benches hold them).\n"
    set keep {}
    foreach {n u t} $figures { if {$n in {a0 a_sw1 a_sw2 idd area_ota}} { lappend keep $n $u $t } }
    return [::noble::size::figures_text $head $keep [dict keys $corners] [dict get $res predicted]]
}

# The PARAMS line of every bench of the amplifier. (No starting value of the CMFB node: each
# clocked bench starts from the operating point of the corner pair that runs.)
proc ::noble::fcamp::params_line {req res} {
    set si ::noble::size::si
    return ".param vdd=[$si [dict get $req vdd]] vcm=[$si [dict get $req vcm]] gain=[format %g [dict get $req gain]] cl=[$si [dict get $req c_l]] tclk=[$si [expr {1.0 / [dict get $req f_clk]}]] tnov=[$si [dict get $req t_nov]] tearly=[$si [dict get $req t_early]] tedge=[$si [dict get $req t_edge]]"
}

# Rows of the report's device table: instance, role, model, W, L, ng, m.
proc ::noble::fcamp::device_rows {des} {
    set roles {in "input pair" tail "tail" fs "folding sources" fc "folding cascodes" oc "far-side cascodes"
        os "far-side sources" os_fix "far-side sources, fixed part" os_cm "far-side sources, CMFB part"
        fs_fix "folding sources, fixed part" fs_cm "folding sources, CMFB part"
        b1 "bias: diode on IBIAS" b2 "bias: mirror to MB3" b3 "bias: pmos diode VBP" b4 "bias: mirror to MB5"
        b5 "bias: pmos diode VBPC" b6 "bias: mirror to MB7" b7 "bias: nmos diode VBNC"}
    set t ""
    set map [instance_map]
    set props [schematic_props $des]
    set seen {}
    foreach sch {ota amp} {
        foreach {inst key} [dict get $map $sch] {
            if {[string match cap_* $key]} continue
            if {[string match dummy_* $key]} {
                set p [dict get $props $sch $inst]
                set role [string range $key 6 end]
                set model sg13_hv_[role_dev [dict get $des t] [expr {[string match os_* $role] ? "os" : $role}]]
                append t "| $inst | layout dummies of the $role devices (gate, drain, source on the tie net) | $model | [dict get $p w] | [dict get $p l] | [dict get $p ng] | [dict get $p m] |\n"
                continue
            }
            set d [dict get $des devices $key]
            set role [expr {[dict exists $roles $key] ? [dict get $roles $key] : "switch [string range $key 3 end]"}]
            append t "| $inst | $role | [dict get $d model] | [::noble::size::um [dict get $d w]] | [::noble::size::um [dict get $d l]] | [dict get $d ng] | [dict get $d m] |\n"
        }
    }
    return $t
}

proc ::noble::fcamp::report_text {res req reqname} {
    variable figures
    variable corners
    set des [dict get $res design]
    set ch [dict get $res chosen]
    set um ::noble::size::um
    set si ::noble::size::si
    set t "# Sizing of [dict get $req block] ([dict get $req topology])\n\n"
    append t "Made by `noble-settle size $reqname` from the gm/ID tables of grid `[dict get $req grid]`.\n"
    append t "Formulas: \"Chapter 13: Introduction to Switched-Capacitor Circuits\", sections 13.3 and 13.5; "
    append t "the header of lib/noble/fcamp.tcl gives each.\n\n"
    append t "## Request\n\n[::noble::size::request_table $req]\n"
    append t "Amplification time t_amp = 1/(2 f_clk) - t_nov - t_edge = [$si [dict get $res t_amp]]s.\n\n"
    append t "## Chosen design\n\n"
    append t "[dict get $res why].\n\n"
    append t "Input pair: [dict get $ch t], L = [$um [dict get $ch L]], gm/ID = [dict get $ch gmid] /V (at tt); "
    append t "sources' L [$um [dict get $ch ls]] and gm/ID [dict get $ch gs], cascodes' L [$um [dict get $ch lc]] and gm/ID [dict get $ch gc] (scan stage [dict get $ch stage]); "
    append t "reference current (ideal source into IBIAS) [$si [dict get $des ibias]]A.\n\n"
    foreach n [dict get $res notes] { append t "Note: $n.\n\n" }
    append t "| instance | role | model | W (total) | L | ng | m |\n|---|---|---|---|---|---|---|\n"
    append t [device_rows $des]
    set u [$um [dict get $des unit]]
    append t "| C1P, C1N | C1 | cap_cmim | w $u | l $u | - | [dict get $des m1] |\n"
    append t "| C2P, C2N | C2 | cap_cmim | w $u | l $u | - | 1 |\n"
    append t "| CC1, CC2 | CMFB sense | cap_cmim | w [$um [dict get $des cc_side]] | l [$um [dict get $des cc_side]] | - | 1 |\n"
    append t "| CS1, CS2 | CMFB refresh | cap_cmim | w [$um [dict get $des cs_side]] | l [$um [dict get $des cs_side]] | - | 1 |\n\n"
    append t "## Predicted figures\n\n"
    append t [::noble::size::figures_table $figures [dict keys $corners] [dict get $res predicted]]
    append t "\n## Best design of each input type\n\n| input | L | gm/ID | sources' L | cascodes' L | sources' gm/ID | cascodes' gm/ID | W | idd |\n|---|---|---|---|---|---|---|---|---|\n"
    foreach ty [dict get $req inputs] {
        set b [best_of [dict get $res scan] $ty]
        if {$b eq ""} { append t "| $ty | - | - | - | - | - | - | - | none meets every row |\n"; continue }
        append t "| $ty | [$um [dict get $b L]] | [dict get $b gmid] | [$um [dict get $b ls]] | [$um [dict get $b lc]] | [dict get $b gs] | [dict get $b gc] | [$um [dict get $b W]] | [$si [dict get $b f idd]]A |\n"
    }
    append t "\n## Scan (tt tables)\n\n"
    append t "Status: ok = met inside the W range; low = met at w_min already; high = met only at w_max; "
    append t "none = gain error or settling not met at w_max; miss = another row missed at the least W; skip = no operating point.\n\n"
    append t [::noble::size::scan_table {stage input L gm/ID "sources' L" "cascodes' L" "sources' gm/ID" "cascodes' gm/ID" status} {W idd tau gain_err_2 pm_est} [dict get $res scan] \
        {r {list [dict get $r stage] [dict get $r t] [um [dict get $r L]] [dict get $r gmid] [um [dict get $r ls]] [um [dict get $r lc]] [dict get $r gs] [dict get $r gc] [dict get $r status]}} \
        {r {list [um [dict get $r W]] [si [dict get $r f idd]]A [si [dict get $r f tau]]s [format %.3g [dict get $r f gain_err_2]] [format %.1f [dict get $r f pm_est]]}}]
    return $t
}

# The CACE datasheet of the amplifier's predicted figures at the nine corner pairs.
proc ::noble::fcamp::datasheet {req res} {
    variable figures
    variable corners
    set cp [dict create]
    dict for {c pair} $corners {
        lassign $pair m k
        dict set cp $c [dict create mos mos_$m cap cap_$k]
    }
    set limits [dict create idd [list maximum [dict get $req i_max]] pm_est [list minimum [dict get $req pm_min]] \
        gain_err_1 [list maximum [dict get $req gain_error_max]] gain_err_2 [list maximum [dict get $req gain_error_max]]]
    dict for {c pair} $corners {
        set v [dict get $res predicted $c tau]
        dict set limits $c tau [list minimum [expr {$v / 1.25}] maximum [expr {$v / 0.75}]]
        dict set limits $c cm_error [list minimum [expr {-[dict get $req cm_error_max]}] maximum [dict get $req cm_error_max]]
    }
    return [::noble::cace::sheet [dict create block [dict get $req block] \
        description "Non-inverting gain-of-[format %g [dict get $req gain]] SC amplifier, fully differential, folded-cascode OTA with SC CMFB (Chapter 13: Introduction to Switched-Capacitor Circuits, sections 13.3 and 13.5); figures predicted by noble-settle size" \
        header "# Each corner pair's parameter holds the predictions as typical values; the limits are the\n# specification's (gain error, phase margin, supply current, common-mode error) and tau's 25 % band.\n" \
        pins [pins] vdd [dict get $req vdd] \
        conditions [list vdd VDD V [dict get $req vdd] vcm VCM V [dict get $req vcm] cl C_L F [dict get $req c_l] \
            c1 C1 F [dict get $req c1] tclk "Clock period" s [expr {1.0 / [dict get $req f_clk]}] temperature Temperature "°C" 27] \
        figures $figures corners $cp predicted [dict get $res predicted] limits $limits \
        template [dict get $req block]_tb-gain.sch]]
}

# The whole step for an fc_sc_amp request: sizing, predicted figures and report in
# build/<block>/size/, the CACE datasheet, the sizes in blocks/<ota>/<ota>.sch and
# blocks/<block>/<block>.sch, the reference current and PARAMS in the benches.
proc ::noble::fcamp::run {req reqfile blocksdir} {
    set block [dict get $req block]
    set ota [dict get $req ota]
    set blockdir [file join $blocksdir $block]
    set otadir [file join $blocksdir $ota]
    if {![file isdirectory $otadir]} { error "noble: no OTA folder $otadir" }
    set t0 [clock milliseconds]
    set res [size $req]
    set name [file tail $reqfile]
    set out [::noble::env::build $block size]
    set files {}
    set changed {}
    foreach {f text} [list [file join $out predicted.txt] [predicted_text $res $name] \
                           [file join $out report.md] [report_text $res $req $name] \
                           [file join $out design.tcl] [design_text $res $name] \
                           [file join $blockdir $block.yaml] [datasheet $req $res]] {
        lappend files $f
        if {[::noble::size::write_if_changed $f $text]} { lappend changed $f }
    }
    set otafile [::noble::env::build $ota size predicted.txt]
    lappend files $otafile
    if {[::noble::size::write_if_changed $otafile [ota_predicted_text $res $name $ota]]} { lappend changed $otafile }
    set props [schematic_props [dict get $res design]]
    lappend changed {*}[::noble::size::write_props [file join $otadir $ota.sch] [dict get $props ota]]
    lappend changed {*}[::noble::size::write_props [file join $blockdir $block.sch] [dict get $props amp]]
    lappend changed {*}[::noble::size::write_benches $blockdir $block [params_line $req $res] [dict get $res design ibias]]
    set si ::noble::size::si
    lappend changed {*}[::noble::size::write_benches $otadir $ota \
        ".param vdd=[$si [dict get $req vdd]] vcm=[$si [dict get $req vcm]] cl=[$si [dict get $req c_l]]" [dict get $res design ibias]]
    set des [dict get $res design]
    set ch [dict get $res chosen]
    set um ::noble::size::um
    set si ::noble::size::si
    set sum [list "$block: [dict get $res why]" \
        "$block: input pair [dict get $ch t] L [$um [dict get $ch L]] gm/ID [dict get $ch gmid] W [$um [dict get $des devices in w]]; sources' L [$um [dict get $ch ls]] gm/ID [dict get $ch gs], cascodes' L [$um [dict get $ch lc]] gm/ID [dict get $ch gc]; reference current [$si [dict get $des ibias]]A"]
    foreach n [dict get $res notes] { lappend sum "note: $n" }
    dict for {c f} [dict get $res predicted] {
        lappend sum [format "%s tau %ss beta %.4f A0 %.0f gain_err_1 %.3g gain_err_2 %.3g pm_est %.1f idd %sA cm_error %.3g noise %sV vos_3sigma %sV" $c \
            [$si [dict get $f tau]] [dict get $f beta] [dict get $f a0] [dict get $f gain_err_1] [dict get $f gain_err_2] \
            [dict get $f pm_est] [$si [dict get $f idd]] [dict get $f cm_error] [$si [dict get $f noise]] [$si [dict get $f vos_3sigma]]]
    }
    lappend sum "wall time of the sizing: [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]] s"
    dict set res files $files
    dict set res changed $changed
    dict set res request $req
    dict set res summary $sum
    return $res
}

# design.tcl: the design of a sizing run as a Tcl dict (devices, reference current, caps, the
# operating point the sizing chose), for `noble-settle predict` and the later steps.
proc ::noble::fcamp::design_text {res reqname} {
    return "# noble-settle size $reqname: the sized design (a Tcl dict), read by noble-settle predict.\n[list design [dict get $res design]]\n"
}

proc ::noble::fcamp::read_design {path} {
    if {![file isfile $path]} { error "noble: no design $path (run noble-settle size first)" }
    set d [::noble::size::strip_comments [::noble::env::slurp $path]]
    if {[catch {dict get $d design} des]} { error "noble: $path holds no design" }
    foreach k {t devices ibias unit m1 cc_side cs_side cand} {
        if {![dict exists $des $k]} { error "noble: $path: the design has no $k" }
    }
    return $des
}

# Predictions of the design of the last sizing run (build/<block>/size/design.tcl) at every
# corner pair, written to predicted.txt beside it: the figures of a given design, without
# sizing it again.
proc ::noble::fcamp::predict_run {req reqfile} {
    variable corners
    ::noble::size::begin $req
    set block [dict get $req block]
    set des [read_design [::noble::env::build $block size design.tcl]]
    set pred [dict create]
    dict for {pair -} $corners { dict set pred $pair [predict $req $des $pair] }
    set f [::noble::env::build $block size predicted.txt]
    ::noble::env::spit $f [predicted_text [dict create predicted $pred] [file tail $reqfile]]
    return $f
}
