# Every MIM top plate and every diffusion on the net hold lies under TopMetal2 on vss.
# Tcl reads no GDS, so the rule is written in KLayout's DRC language: klayout -b -r hold_shield.drc -rd input=CELL.gds
# Layers from the kit's KLayout layer table (sg13g2.lyp): Activ 1/0, GatPoly 5/0, Cont 6/0, Metal1 8/0,
# Via1 19/0, Metal2 10/0, Via2 29/0, Metal3 30/0, Via3 49/0, Metal4 50/0, Via4 66/0, Metal5 67/0,
# TopVia1 125/0, TopMetal1 126/0, TopVia2 133/0, TopMetal2 134/0, MIM 36/0, Vmim 129/0, labels on datatype 25.
#
# Nets are traced from the top cell's labels through the contacts and vias, so a block without a
# hold label has no hold net and passes. A MIM whose bottom plate is on vss is taken for a hold
# capacitor: its top plate must be on a labelled net, or it could be an unlabelled hold. A block
# with a MIM needs its vss label.

if $input.to_s.empty? || !File.file?($input) || !File.readable?($input)
  puts "hold shield: cannot read layout '#{$input}'"
  exit 2
end

source($input)
deep

activ = input(1, 0)
poly = input(5, 0)
cont = input(6, 0)
mim = input(36, 0)
vmim = input(129, 0)
metals = [8, 10, 30, 50, 67, 126, 134].collect { |number| input(number, 0) }
vias = [19, 29, 49, 66, 125, 133].collect { |number| input(number, 0) }
texts = [8, 10, 30, 50, 67, 126, 134].collect { |number| labels(number, 25) }
metal5 = metals[4]
top_metal2 = metals[6]

if activ.is_empty? && mim.is_empty? && metals.all? { |layer| layer.is_empty? }
  puts "hold shield: no Activ, MIM or metal in #{$input}, nothing to check"
  exit 2
end

# source and drain are the diffusion outside the gates; the MIM is the top plate
diffusion = activ - poly
connect(diffusion, cont)
connect(poly, cont)
connect(cont, metals.first)
vias.each_with_index do |via, k|
  connect(metals[k], via)
  connect(via, metals[k + 1])
end
connect(mim, vmim)
connect(vmim, metals[5])
metals.zip(texts).each { |metal, text| connect(metal, text) }

circuit = netlist.circuit_by_name(source.cell_name)
if circuit.nil?
  puts "hold shield: no circuit for the top cell #{source.cell_name} in #{$input}"
  exit 2
end

named = Hash.new { |hash, key| hash[key] = [] }
circuit.each_net do |net|
  net.name.to_s.split(",").each { |name| named[name.strip.downcase] << net } unless net.name.to_s.empty?
end

# shapes of some nets on one layer, in the top cell's coordinates
shapes = lambda do |nets, layer|
  region = RBA::Region.new
  nets.each { |net| region += l2n_data.shapes_of_net(net, layer.data, true) }
  region.merged
end

place = lambda do |box|
  sprintf("at x %.2f y %.2f (um), up to x %.2f y %.2f", box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu)
end

hold = named["hold"]
vss = named["vss"]
problems = []

if vss.empty? && !(mim.is_empty? && hold.empty?)
  problems << "no vss label in the top cell, so the MIM plates and the shield cannot be traced"
end

# MIMs on vss that sit on no labelled net
labelled_plates = shapes.call(named.values.flatten.uniq, mim)
vss_metal5 = shapes.call(vss, metal5)
mim.data.merged.each do |plate|
  alone = RBA::Region.new(plate) - labelled_plates
  if !alone.is_empty? && !(RBA::Region.new(plate) & vss_metal5).is_empty?
    problems << "MIM (36/0) #{place.call(plate.bbox)} has its bottom plate on vss and its top plate on no labelled net, so it cannot be told from hold"
  end
end

if hold.empty?
  if problems.empty?
    puts "hold shield: no hold label in #{$input}, nothing to check"
    exit 0
  end
else
  (hold & vss).each { |net| problems << "hold and vss are one net (#{net.name})" }
  plates = shapes.call(hold, mim)
  problems << "no MIM top plate is on the net hold, so the hold capacitor cannot be traced" if plates.is_empty?

  shield = shapes.call(vss, top_metal2)
  (plates - shield).each do |polygon|
    problems << "MIM top plate on hold is not under vss TopMetal2: MIM (36/0) #{place.call(polygon.bbox)}"
  end
  (shapes.call(hold, diffusion) - shield).each do |polygon|
    problems << "diffusion on hold is not under vss TopMetal2: Activ (1/0) #{place.call(polygon.bbox)}"
  end
end

problems.each { |problem| puts "hold shield: #{problem}" }
if problems.size > 0
  puts "hold shield: #{problems.size} violations in #{$input}"
  exit 1
end
puts "hold shield: clean, #{$input}"
