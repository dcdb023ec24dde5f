# A reStructuredText simple table as a list of lines.
proc simple_table {header rows} {
    set widths {}
    foreach cell $header {
        lappend widths [string length $cell]
    }
    foreach row $rows {
        set index 0
        foreach cell $row {
            lset widths $index [expr {max([lindex $widths $index], [string length $cell])}]
            incr index
        }
    }
    set border [join [lmap width $widths {string repeat = $width}] "  "]
    set format [join [lmap width $widths {string cat %-$width s}] "  "]
    set lines [list $border [string trimright [format $format {*}$header]] $border]
    foreach row $rows {
        lappend lines [string trimright [format $format {*}$row]]
    }
    lappend lines $border
    return $lines
}
