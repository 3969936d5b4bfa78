puts "read_ns = 2.1"
puts "read_sigma_ns = fast"
