# Every requirement of the noble-settle specification, of the spine issue, of the gain-of-4
# amplifier's issue and of the issue on the OTA's layout, with what
# decides it. Read by ::noble::unmet. The words printed for a specification row are read
# from the specification itself at run time (FIND is a phrase that occurs once in it);
# the words of a spine row come from the spine's spec file.
#
#   kind    binding | stretch | fault | feature | release | spine | project (a row of the
#           project's own, its words from the block's spec file)
#   find    a phrase found once in the noble-settle specification (its row or sentence)
#   limit   the project's copy of a row's limit: {max|min|absmax VALUE}; a test compares it
#           with the number in the specification's words (an error, signed, "or less" is judged
#           on its magnitude: absmax)
#   check   none                       nothing checks it yet: printed as NOT BUILT, with WHY
#           verdict BLOCK ROW VIEW      met when every corner of ROW in VIEW passes in the
#                                       last verdict of BLOCK (build/BLOCK/verdict.tcl); not
#                                       built while the verdict's rows of VIEW are NOT BUILT
#           caught BLOCK FAULT ROW VIEW  a planted fault: met when ROW in VIEW fails at every
#                                       corner run in the verdict of the damaged copy
#                                       (build/faults/FAULT/BLOCK/verdict.tcl)
#   why     the reason it is not built or not met
#   attempts  recorded attempts at a row found out of reach (none so far)

# ---- the spine (issue "Spine: a unity-gain sampler from gm/ID tables to extracted sign-off")
req spine.tau_agree.pre  { kind spine check {verdict spine tau_agree pre} }
req spine.tau_agree.post { kind spine check {verdict spine tau_agree post} }
req spine.pm.pre         { kind spine check {verdict spine pm pre} }
req spine.pm.post        { kind spine check {verdict spine pm post} }
req spine.idd.pre        { kind spine check {verdict spine idd pre} }
req spine.idd.post       { kind spine check {verdict spine idd post} }
req spine.offset.pre     { kind spine check {verdict spine offset pre} }
req spine.offset.post    { kind spine check {verdict spine offset post} }

# ---- first release: the gain-of-4 amplifier, binding rows (noble-settle specification, "Binding rows")
# Each row is judged before extraction (pre, blocks/amp4/amp4.spec) and after (post: the
# amplifier is not laid out yet, so the post rows are not built).
req amp4.block {
    kind feature
    find "First release, proving the tool: a fully differential folded-cascode OTA with switched-capacitor CMFB."
    check {verdict amp4 gain_error pre}
}
req amp4.gain_error.pre {
    kind binding
    find "- gain error at the end of a 250 ns amplification phase, 1 V differential step: 1 % or less"
    limit {absmax 0.01}
    check {verdict amp4 gain_error pre}
}
req amp4.gain_error.post {
    kind binding
    find "- gain error at the end of a 250 ns amplification phase, 1 V differential step: 1 % or less"
    limit {absmax 0.01}
    check none
    why "after extraction: the amplifier is not laid out yet (the issue on the whole amplifier's layout)"
}
req amp4.noise.pre {
    kind binding
    find "- input-referred integrated noise, differential: 150 µV rms or less"
    limit {max 150e-6}
    check {verdict amp4 noise pre}
}
req amp4.noise.post {
    kind binding
    find "- input-referred integrated noise, differential: 150 µV rms or less"
    limit {max 150e-6}
    check none
    why "after extraction: the amplifier is not laid out yet"
}
req amp4.pm.pre {
    kind binding
    find "- loop-gain phase margin, measured with a probe in the amplification configuration: 60° or more"
    limit {min 60}
    check {verdict amp4 pm pre}
}
req amp4.pm.post {
    kind binding
    find "- loop-gain phase margin, measured with a probe in the amplification configuration: 60° or more"
    limit {min 60}
    check none
    why "after extraction: the amplifier is not laid out yet"
}
req amp4.idd.pre {
    kind binding
    find "- OTA plus CMFB supply current: 500 µA or less"
    limit {max 500e-6}
    check {verdict amp4 idd pre}
}
req amp4.idd.post {
    kind binding
    find "- OTA plus CMFB supply current: 500 µA or less"
    limit {max 500e-6}
    check none
    why "after extraction: the amplifier is not laid out yet"
}
req amp4.offset.pre {
    kind binding
    find "- output-referred offset, 3 sigma: 5 mV or less"
    limit {max 5e-3}
    check {verdict amp4 offset pre}
}
req amp4.offset.post {
    kind binding
    find "- output-referred offset, 3 sigma: 5 mV or less"
    limit {max 5e-3}
    check none
    why "after extraction: the amplifier is not laid out yet"
}
req amp4.cm_error.pre {
    kind binding
    find "- output common-mode error from 1.65 V: 30 mV or less"
    limit {absmax 30e-3}
    check {verdict amp4 cm_error pre}
}
req amp4.cm_error.post {
    kind binding
    find "- output common-mode error from 1.65 V: 30 mV or less"
    limit {absmax 30e-3}
    check none
    why "after extraction: the amplifier is not laid out yet"
}
# The same binding row over the mismatch Monte Carlo (blocks/amp4/amp4.spec, row cm_error_mc:
# the largest |cm_out| of each set's runs).
req amp4.cm_error_mc.pre {
    kind binding
    find "- output common-mode error from 1.65 V: 30 mV or less"
    limit {absmax 30e-3}
    check {verdict amp4 cm_error_mc pre}
}
# The project's own rows of the amplifier (blocks/amp4/amp4.spec), set by the issue "The
# gain-of-4 SC amplifier": the gain error after a 2 V differential step, and the feedback
# factor measured against the tool's prediction.
req amp4.gain_error_2v.pre { kind project check {verdict amp4 gain_error_2v pre} }
req amp4.beta_agree.pre    { kind project check {verdict amp4 beta_agree pre} }
# The project's rows of the issue "Noise and offset of the gain-of-4 amplifier": the tool's
# offset sigma against the Monte Carlo's.
req amp4.offset_model.pre  { kind project check {verdict amp4 offset_model pre} }
# The project's rows of the issue "Gates that see what a fault draw planted": the nominal output
# offset at zero input (blocks/amp4/amp4.spec, row vos_nominal), and the structural check that
# every switch is driven by the phase its topology names (row switch_phases: the amplifier's own
# switches and its OTA's CMFB switches; the OTA's on its own; the spine's before and after
# extraction).
req amp4.vos_nominal.pre     { kind project check {verdict amp4 vos_nominal pre} }
req amp4.switch_phases.pre   { kind project check {verdict amp4 switch_phases pre} }
req fcota.switch_phases.pre  { kind project check {verdict fcota switch_phases pre} }
req spine.switch_phases.pre  { kind spine check {verdict spine switch_phases pre} }
req spine.switch_phases.post { kind spine check {verdict spine switch_phases post} }
# The amplifier's OTA on its own (blocks/fcota/fcota.spec): its gain at the ends of the swing.
req fcota.a_swing_p.pre    { kind project check {verdict fcota a_swing_p pre} }
req fcota.a_swing_n.pre    { kind project check {verdict fcota a_swing_n pre} }
# The OTA's layout (issue "Layout of the folded-cascode OTA"): DRC and LVS from their reports.
req fcota.layout_drc       { kind project check {verdict fcota layout_drc layout} }
req fcota.layout_lvs       { kind project check {verdict fcota layout_lvs layout} }
# The amplifier around its extracted OTA (the issue "Layout of the folded-cascode OTA", item 4):
# the amplifier's rows in its view ota (blocks/amp4/amp4.spec: the schematic amplifier with the
# OTA's extracted netlist in every bench), the project's rows beside the specification's pre
# and post rows. NOT BUILT until the OTA's extraction exists (noble-settle extract fcota).
req amp4.gain_error.ota { kind project check {verdict amp4 gain_error ota} }
req amp4.pm.ota         { kind project check {verdict amp4 pm ota} }
req amp4.idd.ota        { kind project check {verdict amp4 idd ota} }
req amp4.cm_error.ota   { kind project check {verdict amp4 cm_error ota} }
req amp4.noise.ota      { kind project check {verdict amp4 noise ota} }
req amp4.offset.ota     { kind project check {verdict amp4 offset ota} }
req amp4.layout {
    kind feature
    find "It is laid out whole: common-centroid input pair with dummies"
    check none
    why "the gain-of-4 amplifier is not laid out (zero errors on the full DRC deck with density and fill on the finished tile, LVS with pins and sizes, figures after extraction)"
}
req tool.tau_agree.amp4 {
    kind binding
    find "Prediction must agree with ngspice within 25 % on tau and 20 % on integrated noise."
    part "25 % on tau"
    limit {absmax 0.25}
    check {verdict amp4 tau_agree pre}
}
req tool.noise_agree {
    kind binding
    find "Prediction must agree with ngspice within 25 % on tau and 20 % on integrated noise."
    part "20 % on integrated noise"
    limit {absmax 0.20}
    check {verdict amp4 noise_agree pre}
}
req tool.noise_model {
    kind feature
    find "Noise includes kT/C on C1 and the op-amp noise sampled during the unity-gain phase."
    check {verdict amp4 noise_agree pre}
}

# ---- stretch rows (measured and printed, gate nothing)
req stretch.gain_error {
    kind stretch
    find "Stretch rows: gain error 0.2 %, 0.01 % settling, OTA area 0.04 mm²."
    part "gain error 0.2 %"
    limit {absmax 0.002}
    check {verdict amp4 gain_error_stretch pre}
}
req stretch.settling {
    kind stretch
    find "Stretch rows: gain error 0.2 %, 0.01 % settling, OTA area 0.04 mm²."
    part "0.01 % settling"
    limit {max 1e-4}
    check {verdict amp4 settling_stretch pre}
}
req stretch.area {
    kind stretch
    find "Stretch rows: gain error 0.2 %, 0.01 % settling, OTA area 0.04 mm²."
    part "OTA area 0.04 mm²"
    limit {max 0.04e-6}
    check {verdict fcota area_layout layout}
    why "judged on the OTA's layout (its bounding box, with the bias, the SC CMFB and its caps); the sizing's estimate stays a row of fcota's spec (area_stretch)"
}

# ---- planted faults of the specification
req fault.c1_halved {
    kind fault
    find "- C1 halved in the layout must fail gain error and LVS."
    check none
    why "no gain-of-4 layout with C1 yet"
}
req fault.drop_cin {
    kind fault
    find "- A patch that drops Cin from the tool's tau and feedback factor must fail the prediction-agreement check on this reference design."
    check {caught amp4 dropcin beta_agree pre}
}

# ---- layout features of the first release
req layout.cc_pair {
    kind feature
    find "common-centroid input pair with dummies"
    check {verdict fcota ring_check layout}
    why "the OTA's layout (blocks/fcota/layout/fcota.py): the pair in 2-D common centroid with dummies, judged by the ring-and-dummy check"
}
req layout.cc_caps {
    kind feature
    find "unit cap_cmim arrays for C1 and C2 in common centroid"
    check none
    why "no unit-capacitor array generator yet"
}
req layout.guard_rings {
    kind feature
    find "common-centroid input pair with dummies, unit cap_cmim arrays for C1 and C2 in common centroid, guard rings."
    part "guard rings"
    check {verdict fcota ring_check layout}
    why "the OTA's rings (substrate, n-well, the pair's own), judged by the ring-and-dummy check; the amplifier's capacitor arrays and switches are not laid out yet (the issue on the whole amplifier's layout)"
}
req layout.ring_dummy_check {
    kind feature
    find "A layout script checks the rings and dummies, since R-C extraction can't see them."
    check {verdict fcota ring_check layout}
    why "noble-settle rings (lib/noble/rings.py) on the OTA's layout"
}

# ---- flow features
req flow.trnoise {
    kind feature
    find "Noise in transient comes from trnoise sources sized from .noise, and each is checked against .noise on the static phase circuits."
    check {verdict amp4 trnoise_check pre}
}
req flow.cace {
    kind feature
    find "CACE drives the xschem benches, with plain ngspice as fallback."
    check none
    why "CACE loads the predicted datasheet; the benches are driven by plain ngspice only"
}

# ---- next release
req next.miller {
    kind feature
    find "Next release: the same tool sizes a two-stage Miller OTA for the parasitic-insensitive SC integrator, which is laid out."
    check none
    why "no two-stage Miller OTA (with Cc) or SC integrator yet"
}
req next.mc200 {
    kind feature
    find "A make target runs 200 Monte Carlo samples."
    check none
    why "no 200-sample Monte Carlo target yet"
}

# ---- releases
req release.first {
    kind release
    find "no release is cut while it holds a row"
    check none
    why "not cut: the list holds rows"
}
