# The model's parameters come from the comparator-path, direct-path and settling
# block benches at the corner. The model then runs in Icarus at inputs that no
# parameter run used, the whole channel's transistors run at the same inputs with
# the column at both ends, and the two inferred currents are compared at the
# reading and at the early read.
set root [pwd]
source [file join $root scripts reading.tcl]
source [file join $root scripts decks.tcl]

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

foreach variable {SIGNOFF_CORNER SIGNOFF_DIR} {
    if {![info exists env($variable)]} {
        fail "$variable is not set"
    }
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

# lines "LABEL kind ..." of a log, as records; LABEL is record or early
proc records {text bench {label record}} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp "^$label (.*)\$" $line -> fields]} {
            if {[catch {reading::parse_line $fields $bench} record]} {
                fail $record
            }
            lappend found $record
        }
    }
    if {[llength $found] == 0} {
        fail "$bench wrote no $label lines"
    }
    return $found
}

# block benches and the whole channel's transistors, side by side
set points {{^(\.param iph=.*) points=0} {\1 points=1}}
set low {{^(\.param iph=\S+) vcol=1.5 (.*) points=0} {\1 vcol=0.5 \2 points=1}}
set high {{^(\.param iph=\S+) vcol=1.5 (.*) points=0} {\1 vcol=2.5 \2 points=1}}
if {[catch {
    decks::write front model_front.sp "comparator path for the model" {}
    decks::write direct model_direct.sp "direct path for the model" {}
    decks::write settle model_settle.sp "column settling for the model" {}
    decks::write pwm pwm.sp "pwm reading of the whole channel at the model's points" $points
    decks::write direct_low direct.sp \
        "direct-mode reading of the whole channel at the model's points, column at 0.5 V" $low
    decks::write direct_high direct.sp \
        "direct-mode reading of the whole channel at the model's points, column at 2.5 V" $high
    # a point with no edge leaves t_edge unmeasured, and is read as a dark frame
    decks::run {settle direct_low direct_high pwm front direct} {t_edge}
} results]} {
    fail $results
}
proc output {name} {
    global results
    return [dict get $results $name text]
}

# block parameters, named as the benches print them where the model's name differs
set units {
    cint F vrst V vinj V vref V offset V td s ileak A
    vcol_low V vcol_high V gain_low A/A gain_high A/A residue_low A residue_high A
    current_dim A current_bright A pulse_dim s pulse_bright s charge_dim C charge_bright C
    bias A fast_dim A tau_fast_dim s slow_dim A slow_bright A tau_slow_dim s tau_slow_bright s
}
set settle_names {
    current_dim settle_i_dim current_bright settle_i_bright
    pulse_dim t_pulse_dim pulse_bright t_pulse_bright
    charge_dim q_pulse_dim charge_bright q_pulse_bright
    bias bias fast_dim a_fast_dim tau_fast_dim tau_fast_dim
    slow_dim a_slow_dim slow_bright a_slow_bright
    tau_slow_dim tau_slow_dim tau_slow_bright tau_slow_bright
}
set parameters [concat \
    [printed [output front] {cint vrst vinj vref offset td ileak} model_front] \
    [printed [output direct] {vcol_low vcol_high gain_low gain_high residue_low residue_high} \
        model_direct]]
set settled [printed [output settle] [dict values $settle_names] model_settle]
dict for {name printed_name} $settle_names {
    dict set parameters $name [dict get $settled $printed_name]
}

set params [file join $work params.txt]
set out [open $params w]
puts $out "# channel model parameters at $env(SIGNOFF_CORNER), written by scripts/model.tcl"
puts $out "# from the model_front, model_direct and model_settle benches"
foreach {name unit} $units {
    puts $out [format "%-8s %.6g %s" $name [dict get $parameters $name] $unit]
    puts [format "parameter %s %.6g %s" $name [dict get $parameters $name] $unit]
}
close $out

set measured [concat [records [output pwm] pwm] \
    [records [output direct_low] direct_low] [records [output direct_high] direct_high]]
set measured_early [concat \
    [records [output direct_low] direct_low early] [records [output direct_high] direct_high early]]

# the model at the same inputs
set inputs [file join $work inputs.txt]
set out [open $inputs w]
foreach record $measured {
    if {[dict get $record kind] eq "pwm"} {
        puts $out "pwm [dict get $record iph]"
    } else {
        puts $out "direct [dict get $record iph] [dict get $record vcol]"
    }
}
close $out
set vvp [file join $work agreement.vvp]
if {[catch {exec iverilog -g2012 -o $vvp [file join $root model channel_model.sv] \
        [file join $root model agreement_tb.sv] 2>@1} message]} {
    fail "iverilog: $message"
}
if {[catch {exec vvp -n $vvp +model_params=$params +inputs=$inputs 2>@1} text]} {
    fail "vvp: $text"
}
set modelled [records $text model]
set modelled_early [records $text model early]
if {[llength $modelled] != [llength $measured]} {
    fail "the model gave [llength $modelled] frames for [llength $measured] inputs"
}
if {[llength $modelled_early] != [llength $measured_early]} {
    fail "the model gave [llength $modelled_early] early reads for [llength $measured_early]"
}

# inferred currents against each other
source [file join $root fit constants.tcl]
set constants [dict create a_pwm $fit(a_pwm) b_pwm $fit(b_pwm) a_dir $fit(a_dir) b_dir $fit(b_dir)]
# worst error over the bound of the pairs; the bound is the specification's model
# agreement, 2 % of reading or 0.4 nA
proc compare {label measured modelled constants} {
    set worst -1.0
    foreach transistors $measured model $modelled {
        set kind [dict get $transistors kind]
        set current [dict get $transistors iph]
        set column [expr {$kind eq "direct" ? [dict get $transistors vcol] : "-"}]
        if {$kind ne [dict get $model kind] || $current != [dict get $model iph] ||
                ($kind eq "direct" && $column != [dict get $model vcol])} {
            fail "the model's frames are out of step with the inputs at $kind $current"
        }
        set reading [reading::read_current $transistors $constants]
        set modelled_reading [reading::read_current $model $constants]
        set bound [expr {max(0.02 * abs($reading), 0.4e-9)}]
        set ratio [expr {abs($modelled_reading - $reading) / $bound}]
        puts [format "%-6s %-6s %-8.3g vcol %-3s transistors %.5g model %.5g error_of_bound %.3f" \
            $label $kind $current $column $reading $modelled_reading $ratio]
        set worst [expr {max($worst, $ratio)}]
    }
    return $worst
}
set worst [compare point $measured $modelled $constants]
set worst_early [compare early $measured_early $modelled_early $constants]
puts [format "error_of_bound = %.4f" $worst]
puts [format "early_error_of_bound = %.4f" $worst_early]
