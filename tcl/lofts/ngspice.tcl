namespace eval lofts {}

# one batch run with the kit's setup and one thread, which fails on any error line
proc lofts::run_ngspice {deck folder log seconds} {
    if {![file readable $deck]} {
        error "lofts: no ngspice deck $deck"
    }
    foreach tool {ngspice timeout} {
        if {[auto_execok $tool] eq ""} {
            error "lofts: $tool is not installed"
        }
    }
    set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set init [file join $pdk_root ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file readable $init]} {
        error "lofts: no ngspice setup of the kit at $init"
    }
    file mkdir $folder
    file copy -force $init [file join $folder .spiceinit]

    # ngspice spreads a run over every core unless told otherwise, and parallel runs then stall
    set handle [open [file join $folder .spiceinit] a]
    puts $handle "set num_threads=1"
    close $handle

    # the shell's PDK names another kit, and the kit's setup reads it
    set here [pwd]
    cd $folder
    set status [catch {
        exec timeout $seconds env PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b $deck > $log 2>@1
    } message options]
    cd $here

    set path [file join $folder $log]
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "lofts: ngspice did not run on $deck: $message"
        }
        if {[lindex $code 2] == 124} {
            error "lofts: ngspice timed out after $seconds s on $deck, see $path"
        }
        error "lofts: ngspice failed with exit status [lindex $code 2] on $deck, see $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set errors [lofts::ngspice_errors $text]
    if {[llength $errors] > 0} {
        error "lofts: ngspice reported '[lindex $errors 0]' on $deck, see $path"
    }
    return $text
}

# error messages of an ngspice log. Some follow a progress line on the same line, right after its
# last digit, so they are looked for anywhere in a line.
proc lofts::ngspice_errors {text} {
    lmap error [regexp -all -inline -line {Error\M[^\r]*} $text] {string trim $error}
}
