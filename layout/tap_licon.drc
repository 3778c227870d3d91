# Tap contact check
# Magic's licon.16 reads every cap_var_lvt gate as a tap without a contact, and the kit's
# KLayout deck has that rule commented out, so this script stands in for it.

raise "tap_licon: no layout given (-rd gds=FILE)" unless $gds
raise "tap_licon: #{$gds} not found" unless File.exist?($gds)
source($gds)
threads(1)

# Take the taps apart from their gates
tap = input(65, 44)
poly = input(66, 20)
licon = input(66, 44)
raise "tap_licon: #{$gds} holds no tap shapes" if tap.is_empty?
pieces = tap - poly

# List every piece that holds no licon
bare = pieces.not_interacting(licon)
bare.each { |shape| puts "tap_licon: no licon in #{shape.bbox}" }
puts "tap_licon: #{pieces.count} tap pieces outside poly, #{bare.count} without licon"
raise "tap_licon: #{bare.count} tap pieces without licon" unless bare.is_empty?
