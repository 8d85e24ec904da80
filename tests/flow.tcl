# Helpers of the flow_NN_*.test files: they run the flow's steps in order, as a user would,
# with bin/noble-settle in a child process, in the default build folder (or NOBLE_BUILD).
proc ns {args} {
    set cmd [list [info nameofexecutable] [file join $::root_dir bin noble-settle] {*}$args]
    set rc 0
    if {[catch {exec {*}$cmd 2>@1} out opts]} {
        set rc 1
    }
    puts $out
    return [list $rc $out]
}
# Run a step and return its exit status (0 ok); its output goes to the log.
proc ns_rc {args} { return [lindex [ns {*}$args] 0] }
# The command line of noble-settle of PROJECT (the project, or a copy of it) with the build folder
# BUILD; and that command run, its output to the log: {rc output}.
proc ns_cmdline {project build args} {
    return [list env NOBLE_BUILD=$build [info nameofexecutable] [file join $project bin noble-settle] {*}$args]
}
proc ns_project {project build args} {
    set rc 0
    if {[catch {exec {*}[ns_cmdline $project $build {*}$args] 2>@1} out]} { set rc 1 }
    puts $out
    return [list $rc $out]
}
