puts "Warning: the view has no reset arc"
