set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require lofts
namespace import tcltest::*

# dq_pct of the first fixed-seed samples of the halves bench on the schematic, at the corner and
# temperature of the sensitivity table
proc halves_samples {count} {
    cd $::root
    set folder [file join $::root build signoff ssi_dac.sim.halves]
    file delete -force $folder

    # a missed row makes signoff exit 1, so the run is judged by the figures it left
    catch {exec signoff sim signoff/ssi_dac.toml halves --schematic --corner tt --at temp=-40 --samples $count 2>@1}
    return [lofts::sample_values [file join $folder spec halves] dq_pct $count]
}

# With ten samples (n - 1) s^2 / sigma^2 follows chi-square with 9 degrees of freedom, so the
# sample sigma s lies within a factor of 1.8 of the sigma of a right table either way with a chance
# of 97 %, and a table that is off by 2 either way falls outside.
test halves-sigma {the sample sigma of dq_pct agrees with the sigma of the sensitivity table} -body {
    set table [lofts::read_sensitivity_table [file join $root dac sensitivity_table.txt] xp]
    set expected [dict get $table sigma_difference_pct]
    set measured [lofts::sample_sigma [halves_samples 10]]
    if {[lofts::sigma_agrees $measured $expected 1.8]} {
        return within
    }
    format "sample sigma %.3f %% against %.3f %% from the table" $measured $expected
} -result within
