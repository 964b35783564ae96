# Trim code of a run

# Return the code of this run and where it came from: --at code=N (SIGNOFF_CODE) when
# given, or else the row of the corner in trim/codes.csv. Errors go to the caller.
proc trim_code {root corner} {
    global env
    if {[info exists env(SIGNOFF_CODE)] && $env(SIGNOFF_CODE) ne ""} {
        set given $env(SIGNOFF_CODE)
        if {![string is double -strict $given] || $given != round($given)} {
            error "SIGNOFF_CODE \"$given\" is not a whole number"
        }
        set code [expr {int(round($given))}]
        set source "code=$given"
    } else {
        set path [file join $root trim codes.csv]
        if {[catch {open $path} handle]} { error "cannot read $path" }
        set text [read $handle]
        close $handle
        set code ""
        foreach line [split $text \n] {
            if {[string index $line 0] eq "#"} { continue }
            set fields [split $line ,]
            if {[lindex $fields 0] eq $corner} { set code [lindex $fields 1] }
        }
        set source "trim/codes.csv"
    }
    if {![string is integer -strict $code] || $code < 0 || $code > 7} {
        error "no trim code from 0 to 7 for $corner in $source"
    }
    return [list $code $source]
}
