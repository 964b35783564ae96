# Trim code of a run

# Return the code of this run and where it came from: --at code=N (SIGNOFF_CODE) when
# given, else the row of the corner in trim/codes.csv, else the row of the corner's
# process there. A part is trimmed once, so a crossing takes the code of its
# process's sign-off corner, and the skewed processes take the typical code.
# Errors go to the caller.
proc trim_code {root corner} {
    global env
    if {[info exists env(SIGNOFF_CODE)] && $env(SIGNOFF_CODE) ne ""} {
        set given $env(SIGNOFF_CODE)
        if {![string is double -strict $given] || $given != round($given)} {
            error "SIGNOFF_CODE \"$given\" is not a whole number"
        }
        return [list [expr {int(round($given))}] "code=$given"]
    }

    # Read the table
    set path [file join $root trim codes.csv]
    if {[catch {open $path} handle]} { error "cannot read $path" }
    set text [read $handle]
    close $handle
    set table [dict create]
    foreach line [split $text \n] {
        if {[string index $line 0] eq "#" || [string trim $line] eq ""} { continue }
        set fields [split $line ,]
        dict set table [lindex $fields 0] [lindex $fields 1]
    }

    # Pick the corner's own row, else its process's
    set process [expr {[info exists env(SIGNOFF_PROCESS)] ? $env(SIGNOFF_PROCESS) : ""}]
    if {$process ni {ss ff}} { set process tt }
    set source ""
    if {[dict exists $table $corner]} {
        set row $corner
        set source "trim/codes.csv"
    } else {
        foreach row [dict keys $table] {
            if {[string match "${process}_*" $row]} {
                set source "trim/codes.csv row $row"
                break
            }
        }
    }
    if {$source eq ""} { error "trim/codes.csv has no row for $corner or its process $process" }
    set code [dict get $table $row]
    if {![string is integer -strict $code] || $code < 0 || $code > 7} {
        error "no trim code from 0 to 7 for $corner in $source"
    }
    return [list $code $source]
}
