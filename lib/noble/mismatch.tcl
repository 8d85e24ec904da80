# Device mismatch from the kit's own mismatch parameters (the thick-oxide devices' section of
# sg13g2_moshv_mismatch.lib under PDK_ROOT, read at run time, nothing copied): each device
# instance draws, independently,
#   delvto  a threshold shift of sigma delvto_mm / sqrt(W L)   (delvto_mm in V um)
#   factuo  a mobility factor of sigma factuo_mm / sqrt(W L)   (relative, times um)
#   w, l    absolute width and length shifts of sigma dw_mm, dl_mm (m), whatever the size
# (the kit's subcircuits sg13_hv_nmos and sg13_hv_pmos apply them with agauss in the
# mos_*_mismatch sections). The drain current at a fixed bias then moves by
#   (dI/I)^2 = (gm/ID)^2 sigma_vt^2 + sigma_u^2 + (dlnI/dL)^2 dl^2 + (dw/W)^2,
# where dlnI/dL, the current's sensitivity to L at the device's bias, comes from the tables:
# near the least L the threshold's roll-off makes it large, and the length shift, the same
# for any width, then dominates (0.45 um nmos in weak inversion: 6.6 % per 3 nm).
namespace eval ::noble::mismatch {
    variable names {delvto_mm avt factuo_mm au dw_mm sw dl_mm sl}
}

# The kit file that holds the thick-oxide mismatch parameters.
proc ::noble::mismatch::kit_file {} {
    return [file join [::noble::env::pdk_root] ihp-sg13g2 libs.tech ngspice models sg13g2_moshv_mismatch.lib]
}

# Parameters of PATH (default: the kit's file): dict nmos|pmos -> {avt au sw sl}. Every one of
# the four must be found once for each device as ".param sg13g2_hv_<dev>_<name> = NUMBER".
proc ::noble::mismatch::params {{path ""}} {
    variable names
    if {$path eq ""} { set path [kit_file] }
    if {![file isfile $path]} { error "noble: mismatch parameters: $path not found" }
    set text [::noble::env::slurp $path]
    set out [dict create]
    foreach dev {nmos pmos} {
        foreach {kit key} $names {
            set re "(?n)^\\s*\\.param\\s+sg13g2_hv_${dev}_$kit\\s*=\\s*(\\S+)\\s*$"
            set hits [regexp -all -inline $re $text]
            if {[llength $hits] != 2} {
                error "noble: mismatch parameters: sg13g2_hv_${dev}_$kit found [expr {[llength $hits] / 2}] times in $path (want once)"
            }
            set v [lindex $hits 1]
            if {![::noble::match::is_number $v] || $v < 0} { error "noble: mismatch parameters: sg13g2_hv_${dev}_$kit is not a number >= 0: $v" }
            dict set out $dev $key [expr {double($v)}]
        }
    }
    return $out
}

# Relative sigma of the drain current of one device: P the parameters of its type ({avt au sw
# sl}), W and L in m, GMID its gm/ID (1/V), DLNL the sensitivity dlnI/dL (1/m) at its bias.
proc ::noble::mismatch::di_rel {p w l gmid dlnl} {
    set w [::noble::formulas::_num W $w pos]
    set l [::noble::formulas::_num L $l pos]
    set gmid [::noble::formulas::_num gm/ID $gmid pos]
    set dlnl [::noble::formulas::_num dlnI/dL $dlnl]
    set a [expr {$w * $l * 1e12}]
    set vt [expr {[dict get $p avt] / sqrt($a)}]
    set u [expr {[dict get $p au] / sqrt($a)}]
    return [expr {sqrt(($gmid * $vt) ** 2 + $u ** 2 + ($dlnl * [dict get $p sl]) ** 2 + ([dict get $p sw] / $w) ** 2)}]
}
