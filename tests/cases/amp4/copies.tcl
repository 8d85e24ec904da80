# The damaged copies of the amplifier that tests/flow_45_amp4_cases.test benches and checks: each
# a list of edits of the copy's schematics (paths under blocks/), applied in order:
#   label SCH LABEL OLD NEW    move the net label LABEL from net OLD to net NEW (an error when it
#                              is not on OLD: the schematic changed and the case must be written
#                              again, never skipped)
#   set SCH INST KEY VALUE     set an instance attribute
#   scale SCH INST KEY K       multiply a numeric instance attribute (a SPICE number) by K
# The edits name instances and labels, not sizes, so that each case runs on whatever design the
# sizing wrote.
s2_phi1 {
    {label amp4/amp4.sch l22 PHI1E PHI1}
}
cmfb_swap {
    {label fcota/fcota.sch l62 PHI1 PHI2}
    {label fcota/fcota.sch l63 PHI1B PHI2B}
}
half_input {
    {scale fcota/fcota.sch M1 w 0.5}
}
c1_3units {
    {set amp4/amp4.sch C1P m 3}
}
