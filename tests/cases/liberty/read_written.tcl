# Reads a library that acleak wrote and lists its cells and pins
read_liberty $env(ACLEAK_LIBERTY)

foreach cell [get_lib_cells */*] {
    puts "cell [get_name $cell]"
    foreach pin [get_lib_pins -of_objects $cell] {
        puts "pin [get_name $pin] [get_property $pin direction]"
    }
}
puts "read_written done"
