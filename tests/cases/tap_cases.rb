# Tap contact cases
# Each case is one small layout on the kit's tap, poly and licon layers, written to $out.

raise "tap_cases: no output folder given (-rd out=DIR)" unless $out

TAP = [65, 44]
POLY = [66, 20]
LICON = [66, 44]
PSDM = [94, 20]

# Draw one case from rectangles in um
def write_case(name, shapes)
  layout = RBA::Layout.new
  layout.dbu = 0.001
  top = layout.create_cell("case")
  shapes.each do |(layer, datatype), x1, y1, x2, y2|
    index = layout.layer(layer, datatype)
    top.shapes(index).insert(RBA::DBox.new(x1, y1, x2, y2))
  end
  path = File.join($out, "#{name}.gds")
  layout.write(path)
  puts "tap_cases: wrote #{path}"
end

# Contacted tap, and a varactor-like gate over a tap contacted on both ends
write_case("contacted", [[TAP, 0, 0, 2, 0.5], [LICON, 0.2, 0.16, 0.37, 0.33]])
write_case("gate_both_ends", [
  [TAP, 0, 0, 3, 2], [POLY, 1, -0.2, 2, 2.2],
  [LICON, 0.3, 0.9, 0.47, 1.07], [LICON, 2.5, 0.9, 2.67, 1.07]])

# Bare tap, a gate whose right end has no contact, and no tap at all
write_case("bare", [[TAP, 0, 0, 2, 0.5], [PSDM, -0.2, -0.2, 2.2, 0.7]])
write_case("gate_one_end", [
  [TAP, 0, 0, 3, 2], [POLY, 1, -0.2, 2, 2.2], [LICON, 0.3, 0.9, 0.47, 1.07]])
write_case("no_tap", [[POLY, 0, 0, 1, 1]])

# Copy a drawn layout with one bare tap beside it
if $base
  layout = RBA::Layout.new
  layout.read($base)
  top = layout.top_cell
  box = top.dbbox
  index = layout.layer(*TAP)
  top.shapes(index).insert(RBA::DBox.new(box.right + 5, box.bottom, box.right + 7, box.bottom + 0.5))
  path = File.join($out, "planted.gds")
  layout.write(path)
  puts "tap_cases: wrote #{path}, #{File.basename($base)} with a bare tap"
end
