# Space beside wide metal (M1.e, M1.f, Mn.e, Mn.f, TM2.bR) over a parallel run.
# Tcl reads no GDS, so the rule is written in KLayout's DRC language: klayout -b -r wide_metal.drc -rd input=CELL.gds
# Layers from the kit's KLayout layer table (sg13g2.lyp): Metal1 8/0, Metal2 10/0, Metal3 30/0,
# Metal4 50/0, Metal5 67/0, TopMetal2 134/0.

if $input.to_s.empty? || !File.file?($input) || !File.readable?($input)
  puts "wide metal: cannot read layout '#{$input}'"
  exit 2
end

source($input)
metals = [["Metal1", 8], ["Metal2", 10], ["Metal3", 30], ["Metal4", 50], ["Metal5", 67], ["TopMetal2", 134]]
layers = metals.collect { |name, number| [name, number, input(number, 0)] }

if layers.all? { |name, number, layer| layer.is_empty? }
  puts "wide metal: no metal in #{$input}, nothing to check"
  exit 2
end

# rule, metal, wider than, run above, space (um)
rules = [
  ["M1.e", "Metal1", 0.3, 1.0, 0.22],
  ["M1.f", "Metal1", 10.0, 10.0, 0.6],
  ["Mn.e", "Metal2", 0.39, 1.0, 0.24],
  ["Mn.e", "Metal3", 0.39, 1.0, 0.24],
  ["Mn.e", "Metal4", 0.39, 1.0, 0.24],
  ["Mn.e", "Metal5", 0.39, 1.0, 0.24],
  ["Mn.f", "Metal2", 10.0, 10.0, 0.6],
  ["Mn.f", "Metal3", 10.0, 10.0, 0.6],
  ["Mn.f", "Metal4", 10.0, 10.0, 0.6],
  ["Mn.f", "Metal5", 10.0, 10.0, 0.6],
  ["TM2.bR", "TopMetal2", 5.0, 50.0, 5.0]
]

count = 0
rules.each do |rule, name, width, run, space|
  name, number, metal = layers.find { |entry| entry[0] == name }
  next if metal.is_empty?

  # An opening by half the width keeps only the parts wider than it.
  wide = metal.sized(-width / 2.0).sized(width / 2.0)
  pairs = metal.separation(wide, space, projection, projection_limits(run + dbu, nil))
  pairs.data.each do |pair|
    box = pair.bbox
    printf("%s: space under %.2f um beside %s wider than %.2f um: %s (%d/0) at x %.2f y %.2f (um)\n",
           rule, space, name, width, name, number, box.center.x * dbu, box.center.y * dbu)
    count += 1
  end
end

if count > 0
  puts "wide metal: #{count} violations in #{$input}"
  exit 1
end
puts "wide metal: clean, #{$input}"
