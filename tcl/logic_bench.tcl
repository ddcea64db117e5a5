# logic_bench.tcl -- compiles and runs the logic bench in Icarus and prints its output.
#   tclsh tcl/logic_bench.tcl ?-bench FILE? ?-model FILE?
#   source tcl/logic_bench.tcl   defines namespace logic_bench, runs nothing
# Exits 1 when a file is missing, a tool fails, or failures or reset_unknowns is not printed exactly
# once as an integer; their values are for signoff to judge. Works in $SIGNOFF_DIR, else in a
# temporary folder.

namespace eval logic_bench {
    variable figures {failures reset_unknowns}
}

# The figures in a simulation's output, as a dict; an error on a missing, repeated or garbled one.
proc logic_bench::figures {text} {
    variable figures
    set out {}
    foreach line [split $text \n] {
        foreach name $figures {
            if {![regexp "^\\s*$name\\s*=" $line]} continue
            if {![regexp "^\\s*$name = (\\d+)\\s*\$" $line -> value]} {
                error "garbled figure line: $line"
            }
            if {[dict exists $out $name]} { error "figure $name printed twice" }
            dict set out $name $value
        }
    }
    foreach name $figures {
        if {![dict exists $out $name]} { error "the bench printed no $name" }
    }
    return $out
}

proc logic_bench::run {root bench model} {
    set sources [list $bench [file join $root rtl cayda_decoder.sv] $model]
    foreach f $sources {
        if {![file isfile $f]} { error "missing file: $f" }
    }
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq {}} { error "$tool is not on the PATH" }
    }
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set dir $::env(SIGNOFF_DIR)
        set own 0
    } else {
        set tmp [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
        set dir [file join $tmp cayda_logic_bench_[pid]]
        set own 1
    }
    file mkdir $dir
    try {
        set sim [file join $dir logic_tb.vvp]
        if {[catch {exec iverilog -g2012 -o $sim {*}$sources 2>@1} message]} {
            error "iverilog failed:\n$message"
        }
        # vvp exits 1 on $fatal (the bench's time-out); print its output either way
        set failed [catch {exec vvp -n $sim 2>@1} output]
        puts $output
        if {$failed} { error "vvp failed ([lindex $::errorCode 0])" }
        return [figures $output]
    } finally {
        if {$own} { file delete -force $dir }
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    set bench [file join $root benches logic_tb.sv]
    set model [file join $root model cayda_dac.sv]
    if {[catch {
        foreach {key value} $argv {
            switch -- $key {
                -bench { set bench $value }
                -model { set model $value }
                default { error "usage: tclsh tcl/logic_bench.tcl ?-bench FILE? ?-model FILE?" }
            }
        }
        if {[llength $argv] % 2} { error "usage: tclsh tcl/logic_bench.tcl ?-bench FILE? ?-model FILE?" }
        logic_bench::run $root $bench $model
    } message]} {
        puts stderr "error: $message"
        exit 1
    }
}
