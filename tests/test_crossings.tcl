# Crossings record tests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests helpers.tcl]
source [file join $root scripts crossings_doc.tcl]

set table "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n| LO frequency | at most 2.35 | 2.3 | GHz | sf code=15 tune=1 | 2.2 | 2.3 | met on the schematic |\n"
set log [join {
    "lo sf code=15 tune=1: f_ghz=2.3, swing_mvpp=700"
    "startup fs code=15 tune=1: the post of bench startup exited with 1: envelope never reaches 90%"
    "row f_bottom, met on the schematic: 2.3 GHz (at most 2.35) at sf code=15 tune=1"
    "Not a sign-off. Schematic of tank_ind; runs in build/sweep/crossings/spec"
} \n]

case "crossings record keeps every run, failures too, in order" {
    set text [crossings::document $log $table]
    set lines [split $text \n]
    set first [lsearch $lines "| lo | sf code=15 tune=1 | f_ghz=2.3, swing_mvpp=700 |"]
    set second [lsearch -glob $lines "| startup | fs code=15 tune=1 | the post of bench startup exited with 1*"]
    if {$first < 0 || $second < 0 || $second < $first} {
        error "runs missing or out of order: $first $second"
    }
    if {[lsearch -glob $lines "*row f_bottom*"] >= 0} {
        error "a row line was copied as a run"
    }
    if {[lsearch -exact $lines [lindex [split $table \n] 2]] < 0} {
        error "the row table is missing"
    }
}

case "crossings record fails on an unparsed line" {
    expect_error "unparsed" {crossings::document "$log\nsomething else entirely" $table}
}

case "crossings record fails on an unknown bench" {
    expect_error "unknown bench" {crossings::document "pnoise tt: l_1mhz_dbc=-113" $table}
}

case "crossings record fails on an empty log" {
    expect_error "empty log" {crossings::document "" $table}
}

case "crossings record fails on a table without its header" {
    expect_error "no header" {crossings::document $log "| LO frequency | 2.3 |"}
}

case "crossings record fails on a missing file" {
    expect_error "missing file" {measure::read_text [file join $scratch no_such.log]}
}

file delete -force $scratch
exit [expr {$failures > 0}]
