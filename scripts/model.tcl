# The model's parameters come from the comparator-path and direct-path block benches
# at the corner. The model then runs in Icarus at inputs that no parameter run used,
# the whole channel's transistors run at the same inputs, and the two inferred
# currents are compared.
set root [pwd]
source [file join $root scripts reading.tcl]
source [file join $root scripts decks.tcl]

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

if {![info exists env(SIGNOFF_CORNER)]} {
    fail "SIGNOFF_CORNER is not set"
}
set work $env(SIGNOFF_DIR)
set env(ROOT) $root

# printed vectors, as "plot.name = value" or "name = value"
proc printed {text names bench} {
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(?:\w+\.)?(\w+) = (\S+)$} [string trim $line] -> name value]} {
            dict set values $name [reading::number $value $bench $name]
        }
    }
    set found {}
    foreach name $names {
        if {![dict exists $values $name]} {
            fail "$bench printed no $name"
        }
        lappend found $name [dict get $values $name]
    }
    return $found
}

proc records {text bench} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^record (.*)$} $line -> fields]} {
            lappend found [reading::parse_line $fields $bench]
        }
    }
    if {[llength $found] == 0} {
        fail "$bench wrote no records"
    }
    return $found
}

# block benches and the whole channel's transistors, side by side
set points {{^(\.param iph=.*) points=0} {\1 points=1}}
if {[catch {
    decks::write front model_front.sp "comparator path for the model" {}
    decks::write direct model_direct.sp "direct path for the model" {}
    decks::write pwm pwm.sp "pwm reading of the whole channel at the model's points" $points
    decks::write direct_channel direct.sp \
        "direct-mode reading of the whole channel at the model's points" $points
    # a point with no edge leaves t_edge unmeasured, and is read as a dark frame
    decks::run {front direct pwm direct_channel} {t_edge}
} results]} {
    fail $results
}
proc output {name} {
    global results
    return [dict get $results $name text]
}

# block parameters
set units {cint F vrst V vinj V vref V offset V td s ileak A gain A/A residue A tau_col s}
set parameters [concat \
    [printed [output front] {cint vrst vinj vref offset td ileak} model_front] \
    [printed [output direct] {gain residue tau_col} model_direct]]

set params [file join $work params.txt]
set out [open $params w]
puts $out "# channel model parameters at $env(SIGNOFF_CORNER), written by scripts/model.tcl"
puts $out "# from the model_front and model_direct benches"
foreach {name unit} $units {
    puts $out [format "%-8s %.6g %s" $name [dict get $parameters $name] $unit]
    puts [format "parameter %s %.6g %s" $name [dict get $parameters $name] $unit]
}
close $out

set measured [concat [records [output pwm] pwm] [records [output direct_channel] direct]]

# the model at the same inputs
set inputs [file join $work inputs.txt]
set out [open $inputs w]
foreach record $measured {
    puts $out "[dict get $record kind] [dict get $record iph]"
}
close $out
set vvp [file join $work agreement.vvp]
if {[catch {exec iverilog -g2012 -o $vvp [file join $root model channel_model.sv] \
        [file join $root model agreement_tb.sv] 2>@1} message]} {
    fail "iverilog: $message"
}
if {[catch {exec vvp -n $vvp +model_params=$params +inputs=$inputs +vcol=1.5 2>@1} text]} {
    fail "vvp: $text"
}
set modelled [records $text model]
if {[llength $modelled] != [llength $measured]} {
    fail "the model gave [llength $modelled] frames for [llength $measured] inputs"
}

# inferred currents against each other
source [file join $root fit constants.tcl]
set constants [dict create a_pwm $fit(a_pwm) b_pwm $fit(b_pwm) a_dir $fit(a_dir) b_dir $fit(b_dir)]
set worst -1.0
foreach transistors $measured model $modelled {
    set kind [dict get $transistors kind]
    set current [dict get $transistors iph]
    if {$kind ne [dict get $model kind] || $current != [dict get $model iph]} {
        fail "the model's frames are out of step with the inputs at $kind $current"
    }
    set reading [reading::read_current $transistors $constants]
    set modelled_reading [reading::read_current $model $constants]
    set bound [expr {max(0.02 * abs($reading), 0.4e-9)}]
    set ratio [expr {abs($modelled_reading - $reading) / $bound}]
    puts [format "point %-6s %-8.3g transistors %.5g model %.5g error_of_bound %.3f" \
        $kind $current $reading $modelled_reading $ratio]
    set worst [expr {max($worst, $ratio)}]
}
puts [format "error_of_bound = %.4f" $worst]
