puts "read_ns = 2.1"
