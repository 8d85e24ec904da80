# Sizing requests: a text file of `key value` lines, # comments, numbers with SI suffixes
# (f p n u m k Meg or M, G; m is milli, M is mega), lists in braces. Each topology names the
# keys it needs and the kind of each value; an unknown key, a missing key, a repeated key
# or a value of the wrong kind is an error naming the file and line.
namespace eval ::noble::request {
    # Scale of each SI suffix. "m" is milli; "M" and "Meg" are mega.
    variable si {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 Meg 1e6 M 1e6 G 1e9}

    # Keys of each topology: key -> {kind text}. Kinds:
    #   word       one word (letters, digits, _ . -)
    #   num        a number          pos   a number > 0         frac  a number in (0, 1)
    #   list:N:K   a list of N numbers of kind K (N may be + for one or more)
    variable schema
    # Keys that both topologies take, merged into each below.
    set shared {
        w_min       {pos        "input pair W search, lower bound (total width), m"}
        w_max       {pos        "input pair W search, upper bound (total width), m"}
        w_finger    {pos        "largest width of one finger (model range), m"}
        s1n         {list:2:pos "S1 nmos W L, m"}
        s1p         {list:2:pos "S1 pmos W L, m"}
        s3n         {list:2:pos "S3 nmos W L, m"}
        s3p         {list:2:pos "S3 pmos W L, m"}
    }
    set schema(ota5t_sampler) {
        block       {word       "block name: blocks/<block>/ holds the schematic and benches"}
        topology    {word       "ota5t_sampler: unity-gain sampler with a five-transistor OTA"}
        grid        {word       "gm/ID table grid the sizing reads (short or full)"}
        vdd         {pos        "supply, V"}
        vref        {pos        "reference at the OTA's non-inverting input = input common mode, V"}
        c_h         {pos        "sampling capacitor C_H (cap_cmim), F"}
        c_l         {pos        "load capacitance at VOUT added by the bench, F"}
        f_clk       {pos        "clock frequency, Hz"}
        t_nov       {pos        "non-overlap gap between the phases, s"}
        t_early     {pos        "S2 (PHI1E) opens this much before S1 (PHI1), s"}
        t_edge      {pos        "clock rise and fall time, s"}
        settling    {frac       "dynamic settling error e^(-t/tau) allowed at the end of the amplification phase"}
        v_step      {pos        "largest output step in the amplification phase (slew budget), V"}
        tau_margin  {frac       "design margin: the sizing targets tau_margin times the largest tau that settles"}
        i_max       {pos        "block supply current limit, bias included, A"}
        a0_min      {pos        "least open-loop DC gain A0 of the OTA that a design may have, V/V"}
        gmid_in     {list:3:pos "input pair gm/ID scan: from to step, 1/V"}
        l_in        {list:+:pos "input pair lengths to scan (any L inside the tables' lengths), m"}
        gmid_p      {pos        "PMOS mirror M3/M4 gm/ID, 1/V"}
        l_p         {pos        "PMOS mirror length (a table L), m"}
        gmid_tail   {pos        "tail M5 and bias diode M6 gm/ID, 1/V"}
        l_tail      {pos        "tail and bias diode length (a table L), m"}
        bias_ratio  {pos        "mirror ratio M5:M6 (tail current / bias current)"}
        w_grid      {pos        "drawing grid that every W, L and C_H side is rounded to, m"}
        s2          {list:2:pos "S2 NMOS W L, m"}
    }
    set schema(fc_sc_amp) {
        block       {word       "block name of the amplifier: blocks/<block>/ holds its schematic and benches"}
        topology    {word       "fc_sc_amp: the non-inverting SC amplifier, fully differential, folded-cascode OTA with SC CMFB"}
        ota         {word       "block name of the OTA (with its CMFB and bias): blocks/<ota>/"}
        grid        {word       "gm/ID table grid the sizing reads (short or full)"}
        vdd         {pos        "supply, V"}
        vcm         {pos        "common-mode reference (input and output common mode), V"}
        gain        {pos        "closed-loop gain C1/C2 (a whole number of unit capacitors)"}
        c1          {pos        "C1 on each side (cap_cmim), F"}
        c_l         {pos        "load on each output, the next stage, added by the bench, F"}
        f_clk       {pos        "clock frequency, Hz"}
        t_nov       {pos        "non-overlap gap between the phases, s"}
        t_early     {pos        "S2 (PHI1E) opens this much before S1 (PHI1), s"}
        t_edge      {pos        "clock rise and fall time, s"}
        settling    {frac       "settling accuracy: dynamic error allowed at the end of the amplification phase"}
        gain_error_max {frac    "gain error limit at the end of the amplification phase (the specification's)"}
        v_od        {list:2:pos "differential output steps the gain error is held at (the specification's and the project's), V"}
        noise_max   {pos        "noise budget: input-referred integrated noise, differential (the specification's), V rms"}
        i_max       {pos        "OTA plus CMFB supply current limit (the specification's), A"}
        pm_min      {pos        "loop-gain phase margin limit (the specification's), degrees"}
        cm_error_max {pos       "output common-mode error limit from vcm (the specification's), V"}
        offset_max  {pos        "output-referred offset limit, 3 sigma (the specification's), V"}
        margin      {frac       "design margin: predicted gain error, current and common-mode error at most margin x their limits"}
        tau_margin  {frac       "design margin on the settling: the dynamic errors the sizing holds are computed with tau / tau_margin"}
        pm_margin   {num        "design margin of the phase margin estimate above pm_min, degrees"}
        c_wire_x    {num        "wiring allowance at each summing node X, F"}
        inputs      {list:+:word "input device types to size (nmos, pmos)"}
        gmid_in     {list:3:pos "input pair gm/ID scan: from to step, 1/V"}
        l_in        {list:+:pos "input pair lengths to scan, m"}
        l_src       {list:+:pos "current sources' lengths to scan (tail, folding and far-side sources, mirrors), m"}
        l_casc      {list:+:pos "cascodes' lengths to scan, m"}
        gmid_src    {pos        "gm/ID of the current sources, 1/V"}
        gmid_casc   {pos        "gm/ID of the cascodes, 1/V"}
        gmid_src_scan {list:+:pos "gm/ID of the current sources scanned in the second stage, 1/V"}
        gmid_casc_scan {list:+:pos "gm/ID of the cascodes scanned in the second stage, 1/V"}
        v_sat_margin {pos       "VDS of a current source above its vdsat, and the output swing's margin, V"}
        k_fold      {pos        "cascode branch current I_c over the input device's current I_t/2 (at least 1 for slewing)"}
        bias_ratio  {pos        "current of each bias branch over the tail current"}
        cmfb_fraction {frac     "part of the nmos current sources on the CMFB node"}
        cmfb_sense  {frac       "least CC/(CC + half the CMFB devices' gate capacitance)"}
        cmfb_cc_min {pos        "least CMFB sense capacitor CC, F"}
        cmfb_cs_ratio {pos      "CMFB refresh capacitor CS over CC"}
        w_dev_min   {pos        "least width of a bias device, m"}
        w_grid      {pos        "drawing grid that every W and capacitor side is rounded to, m"}
        s2n         {list:2:pos "S2 nmos W L, m"}
        s2p         {list:2:pos "S2 pmos W L, m"}
        csn         {list:2:pos "CMFB switch between CS's bottom plate and the output / VCM, nmos W L, m"}
        csp         {list:2:pos "the same, pmos W L, m"}
        cst         {list:2:pos "CMFB switch between CS's top plate and CMFB / IBIAS, nmos W L, m"}
    }
    foreach t [array names schema] { set schema($t) [dict merge $schema($t) $shared] }
    unset t shared
}

# Topologies that requests may name.
proc ::noble::request::topologies {} {
    variable schema
    return [lsort [array names schema]]
}

# Keys of a topology: dict key -> {kind text}.
proc ::noble::request::keys {topology} {
    variable schema
    if {![info exists schema($topology)]} {
        error "noble: unknown topology '$topology' (known: [topologies])"
    }
    return $schema($topology)
}

# A number with an optional SI suffix -> double. Anything else is an error.
proc ::noble::request::number {text} {
    variable si
    set t [string trim $text]
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)(Meg|[fpnumkMG])?$} $t -> mant suf]} {
        error "not a number: '$text'"
    }
    set v [expr {double($mant)}]
    if {$suf ne ""} { set v [expr {$v * [dict get $si $suf]}] }
    if {![::noble::match::is_number $v]} { error "not a finite number: '$text'" }
    return $v
}

# Check VALUE against KIND; returns the value in canonical form (numbers as doubles).
proc ::noble::request::convert {kind value} {
    switch -glob -- $kind {
        word {
            if {![regexp {^[A-Za-z0-9_.-]+$} $value]} { error "not a word: '$value'" }
            return $value
        }
        num  { return [number $value] }
        pos  {
            set v [number $value]
            if {$v <= 0} { error "must be > 0: '$value'" }
            return $v
        }
        frac {
            set v [number $value]
            if {$v <= 0 || $v >= 1} { error "must lie between 0 and 1: '$value'" }
            return $v
        }
        list:* {
            lassign [split $kind :] - n elem
            if {[catch {llength $value} len]} { error "not a list: '$value'" }
            if {$n eq "+" ? $len < 1 : $len != $n} {
                error "needs [expr {$n eq {+} ? {one or more} : $n}] values, has $len: '$value'"
            }
            set out {}
            foreach e $value { lappend out [convert $elem $e] }
            return $out
        }
        default { error "noble: unknown value kind $kind" }
    }
}

# Parse the text of a request. WHERE names it in error messages. Returns a dict.
proc ::noble::request::parse {text {where request}} {
    set raw [dict create]
    set lines [dict create]
    set cur ""
    set lno 0
    set start 0
    foreach line [split $text \n] {
        incr lno
        # A # at the start of a line or after a blank starts a comment.
        regsub {(^|\s)#.*$} $line {} line
        if {$cur eq ""} {
            if {[string trim $line] eq ""} continue
            set start $lno
        }
        append cur $line " "
        if {![info complete $cur]} continue
        if {[catch {llength $cur} n]} { error "noble: $where line $start: not a key and value: [string trim $cur]" }
        if {$n != 2} {
            error "noble: $where line $start: expected `key value`, got $n words: [string trim $cur]"
        }
        lassign $cur key value
        if {[dict exists $raw $key]} {
            error "noble: $where line $start: key $key given twice (first on line [dict get $lines $key])"
        }
        dict set raw $key $value
        dict set lines $key $start
        set cur ""
    }
    if {[string trim $cur] ne ""} { error "noble: $where line $start: unbalanced braces" }
    if {![dict exists $raw topology]} { error "noble: $where: missing key topology (known: [topologies])" }
    set schema [keys [dict get $raw topology]]
    set req [dict create]
    dict for {key value} $raw {
        if {![dict exists $schema $key]} {
            error "noble: $where line [dict get $lines $key]: unknown key $key for topology [dict get $raw topology]"
        }
        set kind [lindex [dict get $schema $key] 0]
        if {[catch {convert $kind $value} v]} {
            error "noble: $where line [dict get $lines $key]: $key: $v"
        }
        dict set req $key $v
    }
    set missing {}
    foreach key [dict keys $schema] {
        if {![dict exists $req $key]} { lappend missing $key }
    }
    if {[llength $missing]} { error "noble: $where: missing keys: [join $missing {, }]" }
    set check ::noble::request::check_[dict get $req topology]
    if {[info commands $check] ne ""} {
        if {[catch {$check $req} msg]} { error "noble: $where: $msg" }
    }
    return $req
}

# Relations between the keys of an ota5t_sampler request.
proc ::noble::request::check_ota5t_sampler {req} {
    check_common $req vref
}

# Relations that every topology's request keeps: its reference REFKEY below vdd, the W range,
# the gm/ID scan, the clock's phases.
proc ::noble::request::check_common {req refkey} {
    set ref [dict get $req $refkey]
    dict with req {}
    if {$ref >= $vdd} { error "$refkey ($ref) must lie below vdd ($vdd)" }
    if {$w_min >= $w_max} { error "w_min ($w_min) must be below w_max ($w_max)" }
    lassign $gmid_in from to step
    if {$from > $to} { error "gmid_in runs from $from to $to: from must not exceed to" }
    ::noble::formulas::t_amp $f_clk $t_nov $t_edge
    if {$t_early >= 0.5 / $f_clk - $t_nov - $t_edge} { error "t_early ($t_early) leaves no sampling phase" }
    return
}

# Relations between the keys of an fc_sc_amp request.
proc ::noble::request::check_fc_sc_amp {req} {
    check_common $req vcm
    foreach t [dict get $req inputs] { if {$t ni {nmos pmos}} { error "inputs: '$t' is not nmos or pmos" } }
    if {[dict get $req k_fold] < 1} { error "k_fold ([dict get $req k_fold]) below 1 lets a cascode branch cut off in slewing" }
    return
}

# Read and parse a request file; a missing or unreadable file is an error.
proc ::noble::request::load {path} {
    if {![file isfile $path]} { error "noble: no request file $path" }
    set req [parse [::noble::env::slurp $path] [file tail $path]]
    return $req
}
