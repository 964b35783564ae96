# Crossings run

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set jobs [expr {[llength $argv] > 0 ? [lindex $argv 0] : 2}]
set config crossings/crossings.toml
set limits_file signoff/betuwa.limits.toml
set table_file trim/codes.csv
set out [file join build crossings]
set doc doc/crossings.rst

proc fail {message} {
    puts stderr "crossings: $message"
    exit 1
}

# Stop on an error inside a run's callback, which would otherwise leave the queue waiting
interp bgerror {} {apply {{message options} { fail "internal error: $message" }}}

proc read_text {path} {
    if {[catch {open $path} handle]} { fail "cannot read $path" }
    set text [read $handle]
    close $handle
    return $text
}

# Read one TOML value of the forms that the configurations use
proc toml_value {text where} {
    set text [string trim $text]
    if {[regexp {^"([^"\\]*)"\s*(#.*)?$} $text -> value]} { return $value }
    if {[regexp {^(true|false)\s*(#.*)?$} $text -> value]} { return $value }
    if {[regexp {^([-+]?[0-9][0-9_.eE+-]*)\s*(#.*)?$} $text -> value] && [string is double -strict $value]} {
        return $value
    }
    if {[regexp {^\[(.*)\]\s*(#.*)?$} $text -> inside]} {
        set items {}
        foreach item [split $inside ,] {
            if {[string trim $item] eq ""} { continue }
            lappend items [toml_value $item $where]
        }
        return $items
    }
    fail "$where: cannot read the value \"$text\""
}

# Read a TOML file into a list of sections, each a header and a dictionary
# Only the forms that the project writes are read, and any other line stops the run.
proc read_toml {path} {
    set sections [list [list "" [dict create]]]
    set lineno 0
    foreach line [split [read_text $path] \n] {
        incr lineno
        set where "$path line $lineno"
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        if {[regexp {^\[\[([A-Za-z_.]+)\]\]$} $line -> header] || [regexp {^\[([A-Za-z_.]+)\]$} $line -> header]} {
            lappend sections [list $header [dict create]]
            continue
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*)$} $line -> key text]} {
            fail "$where: cannot read \"$line\""
        }
        lassign [lindex $sections end] header values
        dict set values $key [toml_value $text $where]
        lset sections end [list $header $values]
    }
    return $sections
}

# Read the crossings, the rows and the trim table
set crossings {}
foreach section [read_toml $config] {
    lassign $section header values
    if {$header ne "corner"} { continue }
    foreach key {name process vdd temp} {
        if {![dict exists $values $key]} { fail "$config: a corner has no $key" }
    }
    lappend crossings $values
}
if {[llength $crossings] == 0} { fail "$config defines no corner" }

set rows {}
foreach section [read_toml $limits_file] {
    lassign $section header values
    if {$header ne "spec"} { continue }
    if {![dict exists $values figure] || ![dict exists $values name]} { fail "$limits_file: a row has no name or figure" }
    lappend rows $values
}

set table [dict create]
foreach line [split [read_text $table_file] \n] {
    if {[string trim $line] eq "" || [string index $line 0] eq "#" || $line eq "corner,code,source"} { continue }
    set fields [split $line ,]
    if {[llength $fields] < 3 || ![string is integer -strict [lindex $fields 1]]} {
        fail "$table_file: cannot read \"$line\""
    }
    dict set table [lindex $fields 0] [lindex $fields 1]
}

# Pick the table row of each crossing's process
proc table_corner {process} {
    switch -- $process {
        ss { return ss_1v70_m20c }
        ff { return ff_1v90_85c }
        default { return tt_1v80_27c }
    }
}
set table_code [dict create]
foreach crossing $crossings {
    set name [dict get $crossing name]
    set source [table_corner [dict get $crossing process]]
    if {![dict exists $table $source]} { fail "$table_file has no code for $source (run make trim)" }
    dict set table_code $name [dict get $table $source]
}

# Keep the rows that hold at every corner, which are the ones judged here
set judged {}
foreach row $rows {
    if {[dict exists $row corners] || [dict exists $row statistic] || [dict exists $row samples]} { continue }
    if {[dict exists $row stretch] && [dict get $row stretch] eq "true"} { continue }
    lappend judged $row
}

# Run queue
# Each run is one signoff sim call of its own on one core, so that its folder
# holds that run alone. Trim searches go first, because the runs at the code
# that a search finds wait for it.
set queue {}
set running 0
set results [dict create]
set outputs [dict create]
file delete -force $out
file mkdir $out

proc enqueue {bench crossing code label} {
    global queue
    lappend queue [list $bench $crossing $code $label]
}

proc launch {} {
    global queue running jobs config out outputs
    while {$running < $jobs && [llength $queue] > 0} {
        set queue [lassign $queue job]
        lassign $job bench crossing code
        set folder [file join $out "$bench-$crossing[expr {$code eq "" ? "" : "-code$code"}]"]
        set command [list signoff sim $config $bench --corner $crossing --samples 0 -j 1 --out $folder]
        if {$code ne ""} { lappend command --at code=$code }
        set pipe [open |[concat $command [list 2>@1]] r]
        fconfigure $pipe -blocking 0
        dict set outputs $pipe [dict create text "" started [clock seconds] folder $folder]
        fileevent $pipe readable [list collect $pipe $job]
        incr running
        puts "start $bench at $crossing[expr {$code eq "" ? "" : " with code $code"}]"
    }
    if {$running == 0 && [llength $queue] == 0} { set ::finished 1 }
}

proc collect {pipe job} {
    global outputs running
    dict with outputs $pipe { append text [read $pipe] }
    if {![eof $pipe]} { return }
    fconfigure $pipe -blocking 1
    catch {close $pipe}
    incr running -1
    set info [dict get $outputs $pipe]
    dict unset outputs $pipe
    set handle [open [dict get $info folder].log w]
    puts -nonewline $handle [dict get $info text]
    close $handle
    finish $job [dict get $info text] [expr {[clock seconds] - [dict get $info started]}]
    launch
}

# Read the figures from the line that signoff sim prints for the run
proc parse_run {bench crossing text} {
    set line ""
    foreach candidate [split $text \n] {
        if {[regexp "^$bench ${crossing}(?: \[^:\]*)?: (.*)\$" $candidate -> line]} { break }
    }
    if {$line eq ""} {
        set last [lindex [lsearch -all -inline -not -exact [split $text \n] ""] end]
        return [list failed "signoff sim printed no result ($last)"]
    }
    set values [dict create]
    foreach item [split $line ,] {
        set item [string trim $item]
        if {![regexp {^(\w+)=(\S+)$} $item -> name value]} { return [list failed $line] }
        if {$value eq "none"} { continue }
        set numbers [split [string map {.. |} $value] |]
        foreach number $numbers {
            if {![string is double -strict $number]} { return [list failed $line] }
        }
        dict set values $name $numbers
    }
    if {[dict size $values] == 0} { return [list failed $line] }
    return [list ok $values]
}

proc finish {job text seconds} {
    global results table_code
    lassign $job bench crossing code label
    lassign [parse_run $bench $crossing $text] status detail
    dict set results [list $bench $crossing $label] [dict create status $status detail $detail code $code]
    puts "done $bench at $crossing[expr {$code eq "" ? "" : " with code $code"}]: $status in $seconds s"

    # Queue the runs at the code that the search found, unless the table gave it already
    if {$bench ne "trim"} { return }
    set table [dict get $table_code $crossing]
    if {$status ne "ok" || ![dict exists $detail code]} {
        foreach other {delay pulse} {
            dict set results [list $other $crossing search] [dict create status failed code "" \
                detail "not run, because the trim search at $crossing gave no code"]
        }
        return
    }
    set found [expr {int([lindex [dict get $detail code] 0])}]
    foreach other {delay pulse} {
        if {$found == $table} {
            dict set results [list $other $crossing search] [dict create status same code $found detail ""]
        } else {
            enqueue $other $crossing $found search
        }
    }
}

foreach crossing $crossings {
    enqueue trim [dict get $crossing name] "" search
}
foreach crossing $crossings {
    set name [dict get $crossing name]
    enqueue loop $name "" once
    enqueue startup $name "" once
    enqueue delay $name [dict get $table_code $name] table
    enqueue pulse $name [dict get $table_code $name] table
}
puts "running the crossings of $config, $jobs at a time, in $out"
set run_started [clock seconds]
launch
vwait finished

# Judge one run against the rows on its bench
set passed 0
set failed 0
set failures {}

proc format_value {numbers} {
    if {[llength $numbers] == 2} { return "[lindex $numbers 0] to [lindex $numbers 1]" }
    return [lindex $numbers 0]
}

# Give a figure as signoff printed it
# expr would turn a printed number into its own form, so plain if is used.
proc cell_value {values figure} {
    if {![dict exists $values $figure]} { return none }
    return [format_value [dict get $values $figure]]
}

proc limit_words {row} {
    set words {}
    if {[dict exists $row min]} { lappend words "at least [dict get $row min]" }
    if {[dict exists $row max]} { lappend words "at most [dict get $row max]" }
    set unit [expr {[dict exists $row unit] ? " [dict get $row unit]" : ""}]
    return "[join $words { and }]$unit"
}

proc judge {bench where values} {
    global judged passed failed failures
    set verdicts {}
    foreach row $judged {
        lassign [split [dict get $row figure] .] row_bench figure
        if {$row_bench ne $bench} { continue }
        set name [dict get $row name]
        if {![dict exists $values $figure]} {
            incr failed
            lappend verdicts "$name missed"
            lappend failures "``$bench`` $where: no ``$figure`` for row $name"
            continue
        }
        set numbers [dict get $values $figure]
        set ok 1
        foreach number $numbers {
            if {[dict exists $row min] && $number < [dict get $row min]} { set ok 0 }
            if {[dict exists $row max] && $number > [dict get $row max]} { set ok 0 }
        }
        if {$ok} {
            incr passed
        } else {
            incr failed
            lappend verdicts "$name missed"
            lappend failures "``$bench`` $where: ``$figure`` [format_value $numbers], row $name needs [limit_words $row]"
        }
    }
    if {[llength $verdicts] > 0} { return [join $verdicts ", "] }
    foreach row $judged {
        if {[lindex [split [dict get $row figure] .] 0] eq $bench} { return met }
    }
    return "no row"
}

# Write one list-table
proc list_table {title header body} {
    set text ".. list-table:: $title\n   :header-rows: 1\n\n"
    foreach row [concat [list $header] $body] {
        set first 1
        foreach cell $row {
            append text [expr {$first ? "   * - " : "     - "}] $cell \n
            set first 0
        }
    }
    return "$text\n"
}

proc figure_names {bench} {
    global results
    set names {}
    dict for {key result} $results {
        if {[lindex $key 0] ne $bench || [dict get $result status] ne "ok"} { continue }
        foreach name [dict keys [dict get $result detail]] {
            if {$name ni $names} { lappend names $name }
        }
    }
    return $names
}

proc run_failed {bench where detail} {
    global failed failures
    incr failed
    lappend failures "``$bench`` $where: $detail"
}

# Build the table of a bench that runs once at each crossing
proc once_table {bench title} {
    global crossings results
    set names [figure_names $bench]
    set header [concat [list Crossing] [lmap name $names {string cat "``$name``"}] [list Limits]]
    set body {}
    foreach crossing $crossings {
        set name [dict get $crossing name]
        set result [dict get $results [list $bench $name once]]
        if {[dict get $result status] ne "ok"} {
            run_failed $bench "at $name" [dict get $result detail]
            lappend body [concat [list $name] [lrepeat [llength $names] ""] [list "did not run"]]
            continue
        }
        set values [dict get $result detail]
        set cells [lmap figure $names {cell_value $values $figure}]
        lappend body [concat [list $name] $cells [list [judge $bench "at $name" $values]]]
    }
    return [list_table $title $header $body]
}

# Build the table of a bench that runs at the table code and the searched code
proc coded_table {bench title {spread 0}} {
    global crossings results table_code
    set names [figure_names $bench]
    set header [concat [list Crossing Code From] [lmap name $names {string cat "``$name``"}]]
    if {$spread} { lappend header "Spread (%)" }
    lappend header Limits
    set body {}
    foreach crossing $crossings {
        set name [dict get $crossing name]
        set same [expr {[dict get $results [list $bench $name search] status] eq "same"}]
        foreach label {table search} {
            set result [dict get $results [list $bench $name $label]]
            set status [dict get $result status]
            if {$status eq "same"} { continue }
            set from [expr {$label eq "table" ? ($same ? "table and search" : "table") : "search"}]
            set code [dict get $result code]
            set where "at $name with code [expr {$code eq "" ? "unknown" : $code}] ($from)"
            set empty [lrepeat [expr {[llength $names] + $spread}] ""]
            if {$status ne "ok"} {
                run_failed $bench $where [dict get $result detail]
                lappend body [concat [list $name $code $from] $empty [list "did not run"]]
                continue
            }
            set values [dict get $result detail]
            set cells [lmap figure $names {cell_value $values $figure}]
            if {$spread} { lappend cells [step_spread $values] }
            lappend body [concat [list $name $code $from] $cells [list [judge $bench $where $values]]]
        }
    }
    return [list_table $title $header $body]
}

# Give the largest step's distance from the mean step, in percent of the mean
proc step_spread {values} {
    foreach figure {step1_ps step2_ps step3_ps step4_ps mean_step_ps} {
        if {![dict exists $values $figure]} { return none }
    }
    set mean [dict get $values mean_step_ps]
    set largest 0.0
    foreach figure {step1_ps step2_ps step3_ps step4_ps} {
        set distance [expr {abs([dict get $values $figure] - $mean)}]
        if {$distance > $largest} { set largest $distance }
    }
    return [format %.1f [expr {100.0 * $largest / $mean}]]
}

# Build the trim table, one column for each crossing
proc trim_table {} {
    global crossings results table_code
    set names [figure_names trim]
    set header [concat [list Figure] [lmap crossing $crossings {dict get $crossing name}]]
    set body [list [concat [list "Table code"] [lmap crossing $crossings {dict get $table_code [dict get $crossing name]}]]]
    foreach name $names {
        set row [list "``$name``"]
        foreach crossing $crossings {
            set result [dict get $results [list trim [dict get $crossing name] search]]
            set values {}
            if {[dict get $result status] eq "ok"} { set values [dict get $result detail] }
            lappend row [cell_value $values $name]
        }
        lappend body $row
    }
    foreach crossing $crossings {
        set name [dict get $crossing name]
        set result [dict get $results [list trim $name search]]
        if {[dict get $result status] ne "ok"} { run_failed trim "at $name" [dict get $result detail] }
    }
    return [list_table "Trim search" $header $body]
}

# Join words into a list with a last "and"
proc word_list {words} {
    if {[llength $words] < 2} { return [join $words] }
    return "[join [lrange $words 0 end-1] {, }] and [lindex $words end]"
}

# Wrap a paragraph at 76 columns
proc wrap {text} {
    set lines {}
    set line ""
    foreach word [split $text " "] {
        if {$line ne "" && [string length "$line $word"] > 76} {
            lappend lines $line
            set line $word
        } elseif {$line eq ""} {
            set line $word
        } else {
            append line " " $word
        }
    }
    lappend lines $line
    return [join $lines \n]
}

# Write the page
set corner_body {}
foreach crossing $crossings {
    set name [dict get $crossing name]
    set rescap [expr {[dict exists $crossing res] ? "[dict get $crossing res]" : "typical"}]
    lappend corner_body [list $name [dict get $crossing process] [dict get $crossing vdd] [dict get $crossing temp] \
        $rescap [dict get $table_code $name] [table_corner [dict get $crossing process]]]
}
set judged_names [lmap row $judged {string cat "``" [dict get $row name] "``"}]

set text ".. Generated by make crossings (tclsh scripts/crossings.tcl); do not edit.

Crossings
=========

The sign-off corners pair the slow process with the low supply and cold, and
the fast process with the high supply and heat. This page holds the crossings
that they leave out, where each block's shortest bench is run on the
squarer's schematic and the extracted core: ``loop`` and ``startup`` for the
squarer, ``delay`` for the delay line and ``pulse`` for the formers and the
combiner. You can
regenerate it with ``make crossings``, which is not part of ``make check``.

[list_table Crossings {Crossing Process {Supply (V)} {Temperature (C)} {Resistors and capacitors} {Table code} {Code taken from}} $corner_body]
Each crossing takes the trim code of its own process from ``trim/codes.csv``,
and the typical code for ``sf`` and ``fs``. The ``trim`` bench then searches
every code at the crossing, and ``delay`` and ``pulse`` run again with the code
that it finds. Where both codes are equal, one run serves both. The
``loop`` and ``startup`` benches take no trim code and run once.

[wrap "A figure is judged against every row of ``signoff/betuwa.limits.toml`` that holds at every corner, which are [word_list $judged_names]. Rows that name their corners, mismatch rows and stretch rows are not judged here. The spread of the delay steps is the largest distance of a step from the mean of the four, in percent of that mean."]

Trim search
-----------

The search tries every code at each crossing and chooses, as ``code``, the
one whose mean step is nearest 100 ps.

[trim_table]
Squarer
-------

[once_table loop {Squarer loop}]
[once_table startup {Squarer start-up}]
Delay line
----------

[coded_table delay {Delay steps} 1]
Formers and combiner
--------------------

[coded_table pulse {Whole-generator pulse}]
Failures
--------

"
if {[llength $failures] == 0} {
    append text "Every judged figure meets its row, and every run ended.\n"
} else {
    append text "[llength $failures] of [expr {$passed + $failed}] checks failed:\n\n"
    foreach failure $failures { append text "- $failure\n" }
}

set handle [open $doc.new w]
puts -nonewline $handle $text
close $handle
file rename -force $doc.new $doc
puts "wrote $doc after [expr {[clock seconds] - $run_started}] s"
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
