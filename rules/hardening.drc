# ifguard hardening rules

require "json"

# Inputs, given with -rd
def required(name, value)
  raise "hardening.drc: -rd #{name}=... is missing" if value.to_s.empty?
  value
end

input_path = required("input", $input)
top_name = required("top", $top)
rules_path = required("rules", $rules)
report_path = required("report", $report)
summary_path = required("summary", $summary)
dice_spec = $dice.to_s

RULES = ["HR.dice.a", "HR.dice.b", "HR.lu.a", "HR.lu.b"]
CATEGORIES = {
  "HR.dice.a" => "space between same-type drains of two nodes that store the same bit",
  "HR.dice.b" => "space between the N drain of node Xi and the P drain of X(i-1)",
  "HR.ring.a" => "every NMOS channel lies in a hole of one closed p+ ring tied to VSS",
  "HR.ring.b" => "every PMOS channel lies in a hole of one closed n+ ring tied to VDD",
  "HR.lu.a" => "space from any P+ Activ in NWell to an n+ tie",
  "HR.lu.b" => "space from any N+ Activ in the substrate to a p+ tie",
}

# Read the locked values
raise "#{rules_path}: no such rule file" unless File.file?(rules_path)
begin
  values = JSON.parse(File.read(rules_path))
rescue JSON::ParserError => error
  raise "#{rules_path}: not JSON (#{error.message.lines.first.strip})"
end
raise "#{rules_path}: expected an object of rule values" unless values.is_a?(Hash)
RULES.each { |rule| raise "#{rules_path}: missing rule #{rule}" unless values.key?(rule) }
values.each_key { |key| raise "#{rules_path}: unknown rule #{key}" unless RULES.include?(key) }
values.each do |rule, value|
  raise "#{rules_path}: #{rule} must be a positive number in um, not #{value.inspect}" unless value.is_a?(Numeric) && value > 0
end
puts "hardening: #{rules_path}: " + RULES.map { |rule| "#{rule} #{values[rule]} um" }.join(", ")

# Read the layout
raise "#{input_path}: no such layout" unless File.file?(input_path)
layout = RBA::Layout.new
layout.read(input_path)
top = layout.cell(top_name)
raise "#{input_path}: no cell #{top_name}" unless top
DBU = layout.dbu

LAYERS = {
  "Activ" => [1, 0], "GatPoly" => [5, 0], "Cont" => [6, 0], "pSD" => [14, 0], "NWell" => [31, 0],
  "Metal1" => [8, 0], "Via1" => [19, 0], "Metal2" => [10, 0], "Via2" => [29, 0], "Metal3" => [30, 0],
}
TEXTS = { "Metal1" => [8, 25], "Metal2" => [10, 25], "Metal3" => [30, 25] }

def region_of(layout, cell, spec)
  index = layout.find_layer(spec[0], spec[1])
  return RBA::Region.new unless index
  RBA::Region.new(RBA::RecursiveShapeIterator.new(layout, cell, index)).merged
end

def texts_of(layout, cell, spec)
  index = layout.find_layer(spec[0], spec[1])
  return [] unless index
  found = []
  iterator = RBA::RecursiveShapeIterator.new(layout, cell, index)
  while !iterator.at_end?
    shape = iterator.shape
    if shape.is_text?
      # Transform the text's position as a point, since a vector would lose the placement
      position = shape.text_pos
      found << [shape.text_string, (iterator.trans * RBA::Point.new(position.x, position.y))]
    end
    iterator.next
  end
  found
end

# Derive devices, diffusions and ties of one cell, flat
def derive(layout, cell)
  d = {}
  LAYERS.each { |name, spec| d[name] = region_of(layout, cell, spec) }
  activ, poly, psd, nwell = d["Activ"], d["GatPoly"], d["pSD"], d["NWell"]
  gate = activ & poly
  sd = activ - poly
  d["nmos"] = gate - psd - nwell
  d["pmos"] = gate & psd & nwell
  d["ndrain"] = sd - psd - nwell
  d["pdrain"] = sd & psd & nwell
  d["ptap"] = activ & psd - nwell
  d["ntap"] = activ & nwell - psd
  d["nplus"] = activ - psd - nwell
  d["pplus"] = activ & psd & nwell
  d["texts"] = {}
  TEXTS.each { |name, spec| d["texts"][name] = texts_of(layout, cell, spec) }
  d
end

# Conductors and the cuts that join them
CONDUCTORS = ["ndrain", "pdrain", "ptap", "ntap", "Metal1", "Metal2", "Metal3"]
JOINS = [
  ["Cont", ["ndrain", "pdrain", "ptap", "ntap", "Metal1"]],
  ["Via1", ["Metal1", "Metal2"]],
  ["Via2", ["Metal2", "Metal3"]],
]

# Grow a net from a text position until no conductor gains a polygon
def net_at(d, layer, point)
  probe = RBA::Region.new(RBA::Box.new(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
  net = {}
  CONDUCTORS.each { |name| net[name] = RBA::Region.new }
  net[layer] = d[layer].interacting(probe)
  loop do
    grown = false
    JOINS.each do |cut, layers|
      touched = RBA::Region.new
      layers.each { |name| touched += d[cut].interacting(net[name]) unless net[name].is_empty? }
      next if touched.is_empty?
      layers.each do |name|
        reached = d[name].interacting(touched)
        if reached.count > net[name].count
          net[name] = reached
          grown = true
        end
      end
    end
    break unless grown
  end
  net
end

# Least Euclidean distance in um between two merged regions
def segment_point(a, b, p)
  dx, dy = b.x - a.x, b.y - a.y
  length = dx * dx + dy * dy
  t = length == 0 ? 0.0 : [[((p.x - a.x) * dx + (p.y - a.y) * dy).to_f / length, 0.0].max, 1.0].min
  Math.hypot(a.x + t * dx - p.x, a.y + t * dy - p.y)
end

def edge_distance(e, f)
  return 0.0 if e.intersects?(f)
  [segment_point(e.p1, e.p2, f.p1), segment_point(e.p1, e.p2, f.p2),
   segment_point(f.p1, f.p2, e.p1), segment_point(f.p1, f.p2, e.p2)].min
end

def distance(first, second)
  return 0.0 unless (first & second).is_empty? && first.interacting(second).is_empty?
  least = nil
  first.each do |a|
    second.each do |b|
      a.each_edge do |e|
        b.each_edge do |f|
          value = edge_distance(e, f)
          least = value if least.nil? || value < least
        end
      end
    end
  end
  (least * DBU).round(4)
end

# Report database and counts
rdb = RBA::ReportDatabase.new("hardening")
rdb.top_cell_name = top_name
rdb.original_file = input_path
rdb.generator = "rules/hardening.drc"
rdb_cell = rdb.create_cell(top_name)
categories = {}
counts = {}
CATEGORIES.each do |rule, text|
  value = values[rule] ? " #{rule.start_with?('HR.lu') ? 'at most' : 'at least'} #{values[rule]} um" : ""
  category = rdb.create_category(rule)
  category.description = "#{rule} : #{text}#{value}"
  categories[rule] = category
  counts[rule] = 0
end

def violation(rdb, rdb_cell, category, counts, rule, region, note)
  region.each do |polygon|
    item = rdb.create_item(rdb_cell.rdb_id, category.rdb_id)
    item.add_value(polygon.to_dtype(DBU))
    item.add_value(note) if note
    counts[rule] += 1
  end
end

# Rings and latch-up on the whole layout
puts "hardening: #{top_name}: rings and latch-up"
flat = derive(layout, top)
{ "HR.ring.a" => ["nmos", "ptap", "VSS", "p+"], "HR.ring.b" => ["pmos", "ntap", "VDD", "n+"] }.each do |rule, (channel, tie, supply, kind)|
  tied = RBA::Region.new
  reached = RBA::Region.new
  flat["texts"]["Metal1"].each do |text, point|
    next unless text == supply
    next unless reached.interacting(RBA::Region.new(RBA::Box.new(point.x - 1, point.y - 1, point.x + 1, point.y + 1))).is_empty?
    net = net_at(flat, "Metal1", point)
    reached += net["Metal1"]
    tied += net[tie]
  end
  holes = tied.merged.holes
  open = flat[channel].not_inside(holes)
  violation(rdb, rdb_cell, categories[rule], counts, rule, open, "#{channel.upcase} channel outside every hole of a closed #{kind} ring tied to #{supply}")
  puts "hardening: #{rule}: #{flat[channel].count} #{channel.upcase} channels, #{holes.count} ring holes tied to #{supply}, #{open.count} outside"
end

def circle(radius_um)
  radius = (radius_um / DBU).round
  RBA::Polygon.new((0...64).map { |k| a = 2 * Math::PI * k / 64; RBA::Point.new((radius * Math.cos(a)).round, (radius * Math.sin(a)).round) })
end

{ "HR.lu.a" => ["pplus", "ntap", "P+ Activ in NWell", "n+ tie"], "HR.lu.b" => ["nplus", "ptap", "N+ Activ in the substrate", "p+ tie"] }.each do |rule, (diffusion, tie, what, tie_name)|
  reach = flat[tie].is_empty? ? RBA::Region.new : flat[tie].minkowski_sum(circle(values[rule])).merged
  far = flat[diffusion] - reach
  violation(rdb, rdb_cell, categories[rule], counts, rule, far, "#{what} farther than #{values[rule]} um from every #{tie_name}")
  puts "hardening: #{rule}: #{flat[diffusion].count} regions of #{what}, #{far.count} parts farther than #{values[rule]} um from a #{tie_name}"
end

# Storage nodes of each DICE cell
pairs = []
dice_spec.split(";").map(&:strip).reject(&:empty?).each do |entry|
  name, prefixes = entry.split(":", 2)
  raise "hardening.drc: -rd dice entry #{entry.inspect} is not CELL:PREFIX,PREFIX" if prefixes.to_s.strip.empty?
  cell = layout.cell(name)
  raise "#{input_path}: no DICE cell #{name}" unless cell
  puts "hardening: #{name}: storage nodes of loops #{prefixes}"
  d = derive(layout, cell)
  labels = d["texts"]["Metal1"]
  nodes = {}
  prefixes.split(",").map(&:strip).each do |prefix|
    (0..3).each do |i|
      node = "#{prefix}#{i}"
      found = labels.select { |text, _| text == node }
      raise "HR.dice.a: #{input_path}: #{name} has no Metal1 label #{node}" if found.empty?
      raise "HR.dice.a: #{input_path}: #{name} has #{found.size} Metal1 labels #{node}" if found.size > 1
      net = net_at(d, "Metal1", found[0][1])
      raise "HR.dice.a: #{input_path}: label #{node} of #{name} lies on no Metal1" if net["Metal1"].is_empty?
      raise "HR.dice.a: #{input_path}: the net of label #{node} in #{name} has no N drain" if net["ndrain"].is_empty?
      raise "HR.dice.b: #{input_path}: the net of label #{node} in #{name} has no P drain" if net["pdrain"].is_empty?
      nodes[node] = { "n" => net["ndrain"], "p" => net["pdrain"] }
    end
  end

  # Name the rule of each pair of one loop
  rule_of = lambda do |a, band_a, b, band_b|
    return nil unless a[0..-2] == b[0..-2]
    i, j = a[-1].to_i, b[-1].to_i
    return "HR.dice.a" if band_a == band_b && (i - j).abs == 2
    return "HR.dice.b" if band_a == "n" && band_b == "p" && j == (i + 3) % 4
    return "HR.dice.b" if band_a == "p" && band_b == "n" && i == (j + 3) % 4
    nil
  end

  # Measure every pair of nodes, of both kinds
  names = nodes.keys
  names.each_with_index do |a, ia|
    names[(ia + 1)..-1].each do |b|
      [["n", "n"], ["p", "p"], ["n", "p"], ["p", "n"]].each do |band_a, band_b|
        value = distance(nodes[a][band_a], nodes[b][band_b])
        rule = rule_of.call(a, band_a, b, band_b)
        pair = { "cell" => name, "a" => a, "band_a" => band_a, "b" => b, "band_b" => band_b, "um" => value, "rule" => rule }
        pairs << pair
        label = "#{band_a.upcase} drain of #{a} to #{band_b.upcase} drain of #{b}"
        puts "hardening: pair #{name} #{label}: #{format('%.4f', value)} um#{rule ? ' (' + rule + ')' : ''}"
        next unless rule && value < values[rule] - 1e-6
        category = categories[rule]
        item = rdb.create_item(rdb_cell.rdb_id, category.rdb_id)
        (nodes[a][band_a] + nodes[b][band_b]).each { |polygon| item.add_value(polygon.to_dtype(DBU)) }
        item.add_value("#{name}: #{label} is #{format('%.3f', value)} um, under #{values[rule]} um")
        counts[rule] += 1
      end
    end
  end
end

# Write the report, then the summary that says the deck ran to its end
rdb.save(report_path)
summary = { "deck" => "rules/hardening.drc", "input" => input_path, "top" => top_name, "rules" => values,
            "counts" => counts, "pairs" => pairs, "report" => report_path, "complete" => true }
File.write(summary_path, JSON.pretty_generate(summary) + "\n")
puts "hardening: #{top_name}: " + counts.map { |rule, count| "#{rule} #{count}" }.join(", ")
puts "hardening: #{top_name}: deck complete"
