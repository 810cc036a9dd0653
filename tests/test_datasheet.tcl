# Datasheet table tests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts datasheet_table.tcl]
source [file join $root tests helpers.tcl]

set scratch [make_temp_dir]

# Write a values file from lines
proc values_file {name lines} {
    set path [file join $::scratch $name]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}

case "summary picks the least and greatest with their corners, and the tt values" {
    set values [datasheet::read_values [case_file datasheet_values.csv]]
    lassign [datasheet::summary [dict get $values swing]] least least_where greatest greatest_where typical
    expect_near "least" $least 598.9 1e-9
    expect_equal "least where" $least_where "ss_hot code=15 tune=1"
    expect_near "greatest" $greatest 861.5 1e-9
    expect_equal "greatest where" $greatest_where "ff_cold code=0 tune=0"
    expect_equal "typical" $typical {720.5 650.25}
}

case "summary gives the same ends with the values in the other order" {
    set values [datasheet::read_values [case_file datasheet_values.csv]]
    lassign [datasheet::summary [lreverse [dict get $values swing]]] least least_where greatest greatest_where
    expect_equal "ends" [list $least $least_where $greatest $greatest_where] \
        [list 598.9 "ss_hot code=15 tune=1" 861.5 "ff_cold code=0 tune=0"]
}

case "a row without tt values has no typical figure" {
    set values [datasheet::read_values [case_file datasheet_values.csv]]
    lassign [datasheet::summary [dict get $values startup]] least - greatest - typical
    expect_equal "typical" $typical {}
    expect_near "least" $least 10.9 1e-9
}

case "a figure names where it was found, except the bare typical corner" {
    expect_equal "corner and point" [datasheet::placed 2.04 "ss_cold code=15 tune=1"] "2.04 (ss_cold code=15 tune=1)"
    expect_equal "bare tt" [datasheet::placed 7.018 tt] 7.018
}

case "the table fails on a row with no values" {
    set values [datasheet::read_values [case_file datasheet_values.csv]]
    expect_error "missing rows" {datasheet::table $values}
}

case "reading fails on a missing file, a wrong header, a short line and a word for a value" {
    expect_error "missing" {datasheet::read_values [file join $scratch none.csv]}
    expect_error "header" {datasheet::read_values [values_file header.csv {row,where,value swing,tt,1}]}
    expect_error "short" {datasheet::read_values [values_file short.csv {row,where,value,unit,netlist swing,tt,1,mVpp}]}
    expect_error "word" {datasheet::read_values [values_file word.csv {row,where,value,unit,netlist swing,tt,high,mVpp,extracted}]}
}

case "the block between the markers is replaced and the rest kept" {
    set path [values_file doc.md [list "# Title" "<!-- electrical table: begin -->" "old" "<!-- electrical table: end -->" "tail"]]
    datasheet::replace_block $path "new table"
    expect_equal "document" [string trim [read_text $path]] \
        "# Title\n<!-- electrical table: begin -->\nnew table\n<!-- electrical table: end -->\ntail"
    set bare [values_file bare.md {"# Title" "no markers"}]
    expect_error "no markers" {datasheet::replace_block $bare "new table"}
}

file delete -force $scratch
puts "test_datasheet: done"
