# SCHEMATIC VALUES
# Each script sets ::schematic, the netlist that it reads its sizes from.

proc spice_number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} $text -> number suffix]} {
        error "not a number in $::schematic: $text"
    }
    set suffix [string tolower $suffix]
    if {$suffix eq ""} {
        return [expr {double($number)}]
    }
    if {![dict exists $scales $suffix]} {
        error "unknown scale in $::schematic: $text"
    }
    return [expr {$number * [dict get $scales $suffix]}]
}

# Values of the named keys on the first line that matches pattern.
proc schematic_values {lines pattern keys} {
    foreach line $lines {
        if {![regexp -nocase $pattern $line]} {
            continue
        }
        set found {}
        foreach {- key value} [regexp -all -inline {(\w+)\s*=\s*(\S+)} $line] {
            dict set found [string tolower $key] $value
        }
        set values {}
        foreach key $keys {
            if {![dict exists $found $key]} {
                error "$::schematic has no $key on: $line"
            }
            lappend values [spice_number [dict get $found $key]]
        }
        return $values
    }
    error "$::schematic has no line like $pattern"
}

# DRAWING
# Coordinates are in um, on the kit's 5 nm grid.
proc on_grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc um {value} {
    return [format %.3fum [on_grid $value]]
}

# Bounding box in um of some paint types of a cell, or of the whole cell.
proc extent {cell types} {
    load $cell
    select top cell
    if {$types ne "cell"} {
        select area $types
    }
    set found [lmap value [select bbox] {on_grid [expr {$value * [cif scale out]}]}]
    select clear
    return $found
}
