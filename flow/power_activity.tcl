# INPUT ACTIVITY
# The comparator inputs toggle as in the sine record, from the table that
# flow/activity.py writes. pd and any other input hold still while the
# converter runs. The clock's own activity follows from its waveform.
source $::env(FOUPIPE_ACTIVITY)

foreach name [dict keys $input_activity] {
  if { [get_ports -quiet $name] == {} } {
    error "the activity table names $name, which is no port of $::env(DESIGN_NAME)"
  }
}

foreach port [all_inputs -no_clocks] {
  set name [get_full_name $port]
  set toggles 0.0
  set duty 0.0
  if { [dict exists $input_activity $name] } {
    lassign [dict get $input_activity $name] toggles duty
  }
  set_power_activity -input_ports $port -activity $toggles -duty $duty
  puts "activity $name $toggles $duty"
}
