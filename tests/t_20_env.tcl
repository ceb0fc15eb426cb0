# Bad environment gives a one-line error naming the problem, exit code 2, never a stack trace.
foreach {name changes expect} {
    env_missing_pdk_root {PDK_ROOT <unset>}           {^error: PDK_ROOT is not set}
    env_wrong_kit_path   {PDK_ROOT /nonexistent/pdk}  {^error: kit not found: /nonexistent/pdk/ihp-sg13g2}
    env_wrong_pdk        {PDK nokit}                   {^error: PDK is 'nokit'}
} {
    test $name [list apply {{changes expect} {
        lassign [with_env $changes {runscript analysis/hand.tcl --quiet}] code out
        set lines [llength [split [string trim $out] \n]]
        list [expr {$code == 2 && $lines == 1 && [regexp -- $expect $out]}] "exit $code, $lines line(s): [string trim $out]"
    }} $changes $expect]
}

test env_unknown_corner {
    set rc [catch {env::corner_libs {hbt_typ mos_xx res_typ cap_typ 27}} msg]
    list [expr {$rc == 1 && [string match "*unknown mos corner 'mos_xx'*" $msg]}] $msg
}
