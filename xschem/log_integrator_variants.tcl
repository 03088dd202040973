# ==============================================================================
# log_integrator_variants.tcl    unit counts of the integrator variants
# ==============================================================================

# The schematic reads these counts through tcleval at netlist time, and the
# layout script reads the same ones.
#
#   variant               cap  lift  eplus  inject  outputs
set integrator_variants {
    log_integrator       {23   2     3      1       4}
    ladder_integrator1   {12   4     4      0       3}
    ladder_integrator2   {28   4     4      1       7}
    ladder_integrator3   {28   4     4      2       8}
    ladder_integrator4   {12   4     4      1       3}
}

# Counts the schematic can draw
set integrator_ranges {
    cap_units       {1 64}
    lift_units      {2 4}
    eplus_units     {3 4}
    inject_units    {0 2}
    mirror_outputs  {3 8}
}

proc integrator_variant {name} {
    global integrator_variants integrator_ranges
    if {![dict exists $integrator_variants $name]} {
        error "no integrator variant $name"
    }
    foreach count [dict keys $integrator_ranges] value [dict get $integrator_variants $name] {
        lassign [dict get $integrator_ranges $count] low high
        if {![string is integer -strict $value] || $value < $low || $value > $high} {
            error "$name: $count $value outside $low to $high"
        }
        set ::$count $value
    }

    # a lift is two or four unit diodes, nothing between
    if {$::lift_units % 2} { error "$name: odd lift_units $::lift_units" }
    set ::integrator_name $name
}
