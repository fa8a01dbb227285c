namespace eval lofts {
    # the ring must carry the net of the unit's bulk or dummies, since the joined bottom side bridges
    # the primitive's bottom rail to it in Metal1, and an n ring's well would hold an nfet's diffusion
    variable unit_rings {lofts_nfet_unit p lofts_pfet_unit n lofts_cmim_unit p}
}

# the one check of a primitive's parameters, which the layout procedures and the netlister both call
# it returns the plan that the layout procedure draws, made without Magic
proc lofts::check_parameters {primitive parameters} {
    switch -- $primitive {
        cascode_mirror {return [lofts::_mirror_plan $parameters]}
        interdigitated_pair {return [lofts::_pair_plan $parameters]}
        mim_array {return [lofts::_mim_layout $parameters]}
    }
    error "lofts: unknown primitive '$primitive', not cascode_mirror, interdigitated_pair or mim_array"
}

# an entry of the instance file checked whole, its counts already resolved
proc lofts::check_instance {name entry} {
    variable unit_rings
    lofts::_entry_shape $name $entry
    set parameters [dict get $entry parameters]
    lofts::check_parameters [dict get $entry primitive] $parameters

    set ring [dict get $entry ring]
    foreach key {unit cascode_unit} {
        if {![dict exists $parameters $key]} continue
        set unit [dict get $parameters $key]
        if {[dict get $unit_rings $unit] ne $ring} {
            error "lofts: $unit takes ring [dict get $unit_rings $unit], not ring $ring"
        }
    }
}

# the keys of an entry, its ring kind and its primitive
proc lofts::_entry_shape {name entry} {
    if {[catch {dict size $entry}]} {
        error "lofts: instance $name is not a list of names and values"
    }
    foreach key [dict keys $entry] {
        if {$key ni {primitive ring parameters}} {
            error "lofts: instance $name has an unknown key $key"
        }
    }
    foreach key {primitive ring parameters} {
        if {![dict exists $entry $key]} {
            error "lofts: instance $name has no $key"
        }
    }
    if {[dict get $entry ring] ni {p n}} {
        error "lofts: instance $name has ring '[dict get $entry ring]', not p or n"
    }
    if {[dict get $entry primitive] ni {cascode_mirror interdigitated_pair mim_array}} {
        error "lofts: instance $name has an unknown primitive '[dict get $entry primitive]'"
    }
}

# one entry drawn, its core saved in folder for the ring to read its ports, then enclosed in its ring
proc lofts::build_instance {name entry folder} {
    lofts::check_instance $name $entry
    set core ${name}_core
    set placed [lofts::[dict get $entry primitive] $core [dict get $entry parameters]]

    select top cell
    set here [pwd]
    cd $folder
    save $core
    cd $here
    lofts::guard_ring $name [list cell $core kind [dict get $entry ring] join bottom]
    return $placed
}
