# ngspice decks for the bench: write, run (at most N at once, one thread each), read `name = value` lines.
# A deck whose text (which names the netlist's checksum) was already run is read back from the cache.
namespace eval spice {
    variable jobs 1
    variable pending {}
    variable running 0
}

proc spice::md5 {text} {
    set f [file tempfile tmp]
    fconfigure $f -translation binary
    puts -nonewline $f $text; close $f
    set sum [lindex [exec md5sum $tmp] 0]
    file delete $tmp
    return $sum
}

proc spice::file_md5 {path} { lindex [exec md5sum $path] 0 }

# Make the run folder with its .spiceinit (one thread per ngspice run).
proc spice::prepare {dir} {
    file mkdir $dir [file join $dir cache]
    set f [open [file join $dir .spiceinit] w]
    puts $f "set num_threads=1"
    close $f
}

proc spice::parse {text} {
    set res [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(m_[A-Za-z0-9_]+)\s*=\s*([-+0-9.eE]+)} $line -> name value]} {
            dict set res $name [expr {double($value)}]
        }
    }
    return $res
}

# Queue a deck; the result dict goes to the array element ::spice::result($name).
proc spice::submit {dir name text} {
    variable pending
    set key [md5 $text]
    set cached [file join $dir cache $key.out]
    if {[file exists $cached]} {
        set f [open $cached]; set out [read $f]; close $f
        set ::spice::result($name) [parse $out]
        return
    }
    set f [open [file join $dir $name.sp] w]; puts -nonewline $f $text; close $f
    lappend pending [list $dir $name $key]
}

proc spice::start {dir name key} {
    variable running
    incr running
    # ngspice's warnings (stderr) to a file of their own: interleaved with stdout they can split a line
    set chan [open "|sh -c {cd [list $dir] && exec ngspice -b [list $name.sp]} 2> [list [file join $dir $name.err]]" r]
    fconfigure $chan -blocking 0
    set ::spice::buf($name) ""
    fileevent $chan readable [list spice::collect $chan $dir $name $key]
}

proc spice::collect {chan dir name key} {
    variable running
    append ::spice::buf($name) [read $chan]
    if {![eof $chan]} return
    fconfigure $chan -blocking 1
    set failed [catch {close $chan} err]
    set out $::spice::buf($name)
    set f [open [file join $dir $name.out] w]; puts -nonewline $f $out; close $f
    if {$failed && ![regexp {m_done\s*=} $out]} {
        set ::spice::result($name) [dict create error "ngspice failed on $name.sp: [string range $err 0 300]"]
    } else {
        set ::spice::result($name) [parse $out]
        if {[dict exists $::spice::result($name) m_done]} {
            file copy -force [file join $dir $name.out] [file join $dir cache $key.out]
        } else {
            dict set ::spice::result($name) error "ngspice did not finish $name.sp (see $name.out)"
        }
    }
    incr running -1
}

# Run every queued deck, `jobs` at a time; returns when all are done.
proc spice::run_all {} {
    variable pending
    variable running
    variable jobs
    while {[llength $pending] || $running} {
        while {[llength $pending] && $running < $jobs} {
            set pending [lassign $pending job]
            start {*}$job
        }
        vwait ::spice::running
    }
}
