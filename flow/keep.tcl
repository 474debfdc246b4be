# The buffers of the source netlist are made dont_touch, because remove_buffers in timing-driven global placement
# deletes every instance whose Liberty function is a buffer, which takes the lanes' sg13g2_buf_1 and the receivers
# (Y = PAD). This runs after the PDN, because global connection skips a dont_touch instance and would leave its
# supply pins on no net. The flow then buffers no port that a kept buffer drives or loads.
set instances [get_cells *]
if {[llength $instances] == 0} {
  error "the block has no instance"
}
set buffers {}
set masters {}
foreach instance $instances {
  set master [get_property $instance liberty_cell]
  if {$master != "" && [get_property $master is_buffer]} {
    lappend buffers $instance
    lappend masters [get_name $master]
  }
}
set_dont_touch $buffers
puts "bltol: dont_touch on [llength $buffers] buffers ([lsort -unique $masters])"
