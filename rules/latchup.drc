# LU.b: every part of an N+ area outside an nwell lies within 20 um of a substrate tie.
# Tcl reads no GDS, so the rule is written in KLayout's DRC language: klayout -b -r latchup.drc -rd input=CELL.gds
# Layers from the kit's KLayout layer table (sg13g2.lyp): Activ 1/0, GatPoly 5/0, Cont 6/0, pSD 14/0, NWell 31/0.

reach_um = 20.0

if $input.to_s.empty? || !File.file?($input) || !File.readable?($input)
  puts "LU.b: cannot read layout '#{$input}'"
  exit 2
end

source($input)
activ = input(1, 0)
poly = input(5, 0)
cont = input(6, 0)
psd = input(14, 0)
nwell = input(31, 0)

if activ.is_empty?
  puts "LU.b: no Activ (1/0) in #{$input}, nothing to check"
  exit 2
end

# a tie is p+ diffusion in the substrate with a contact on it
nplus = activ - psd - nwell
tie = ((activ & psd) - nwell - poly).interacting(cont)

# The circle is a 64-gon inside the true one, so the reach is at most 0.03 um short.
points = (0...64).collect do |k|
  angle = 2.0 * Math::PI * k / 64
  RBA::Point.new((reach_um * Math.cos(angle) / dbu).round, (reach_um * Math.sin(angle) / dbu).round)
end
circle = RBA::Polygon.new(points)
far = nplus.data - tie.data.minkowski_sum(circle)

count = 0
far.each do |polygon|
  box = polygon.bbox
  printf("LU.b: N+ area more than %.0f um from a substrate tie: Activ (1/0) at x %.2f y %.2f (um), up to x %.2f y %.2f\n",
         reach_um, box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu)
  count += 1
end

if count > 0
  puts "LU.b: #{count} violations in #{$input}"
  exit 1
end
puts "LU.b: clean, #{$input}"
