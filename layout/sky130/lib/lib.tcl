# Analog cell library, sky130

# Load every part
set library_folder [file dirname [file normalize [info script]]]
foreach part {rules sizes rows pairs lanes stack taps ports cell assembly} {
    source [file join $library_folder $part.tcl]
}
