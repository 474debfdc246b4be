# ARGUMENTS
def guard_ring_stop(message)
  puts "guard_ring: #{message}"
  $stdout.flush
  exit(1)
end

arguments = { "input" => $input, "top" => $top, "report" => $report }
missing = arguments.select { |_, value| value.to_s.empty? }.keys
guard_ring_stop("missing argument #{missing.join(', ')} (give each as -rd NAME=VALUE)") unless missing.empty?

# LAYOUT
guard_ring_stop("no file #{$input}") unless File.file?($input)
layout = RBA::Layout.new
begin
  layout.read($input)
rescue StandardError => error
  guard_ring_stop("cannot read #{$input}: #{error.message.lines.first.strip}")
end
cell = layout.cell($top)
guard_ring_stop("no cell #{$top} in #{$input}") unless cell

flat
source(cell)
report("guard rings of #{$top}", $report)

# LAYERS
activ = input(1, 0)
gatpoly = input(5, 0)
psd = input(14, 0)
nwell = input(31, 0)
nbulay = input(32, 0)

# devices
gate = gatpoly & activ
nmos_gate = gate - nwell
pmos_gate = gate & nwell
nmos_activ = activ.interacting(nmos_gate)
pmos_activ = activ.interacting(pmos_gate)

# rings
ptap = (activ & psd) - nwell
ntap = (activ & nwell) - psd

# REACH
# LU.a and LU.b of the kit. The circle is inscribed so that a device passes only
# when it is truly within reach, never by the corners of a coarser sizing.
reach_um = 20.0
reach_radius = reach_um / layout.dbu
reach_points = (0...64).map do |step|
  angle = 2 * Math::PI * step / 64
  RBA::Point.new((reach_radius * Math.cos(angle)).truncate, (reach_radius * Math.sin(angle)).truncate)
end
reach = RBA::Polygon.new(reach_points)

# GUARD CHECK
# Nested rings may each hold a device; the innermost is always the nearest, so the
# smallest far part over all rings holding a device is the one that counts.
def guard_ring_split(devices, rings, reach)
  closed = rings.each_merged.select { |ring| ring.holes > 0 }
  unguarded = RBA::Region.new
  far = RBA::Region.new
  devices.each_merged do |device|
    piece = RBA::Region.new(device)
    holding = closed.select { |ring| !piece.inside(RBA::Region.new(ring).holes).is_empty? }
    if holding.empty?
      unguarded.insert(device)
    else
      far += holding.map { |ring| piece - RBA::Region.new(ring).minkowski_sum(reach) }.min_by(&:area)
    end
  end
  [unguarded, far, closed.size]
end

def guard_ring_layer(region)
  layer = polygon_layer
  layer.data = region
  layer
end

nmos_open, nmos_far, ptap_rings = guard_ring_split(nmos_activ.data, ptap.data, reach)
pmos_open, pmos_far, ntap_rings = guard_ring_split(pmos_activ.data, ntap.data, reach)

# PTAP1 RING
ptap_layer = guard_ring_layer(nmos_open)
ptap_layer.output("ring.ptap", "NMOS Activ not inside a hole of a closed ptap1 ring (P+ Activ outside NWell)")

# NTAP1 RING
ntap_layer = guard_ring_layer(pmos_open)
ntap_layer.output("ring.ntap", "PMOS Activ not inside a hole of a closed ntap1 ring (Activ in NWell without pSD)")

# DISTANCE
distance_layer = guard_ring_layer(nmos_far + pmos_far)
distance_layer.output("ring.distance", "device Activ farther than #{reach_um} um from the ring that holds it (LU.a, LU.b)")

# ISOLATION RING
# An NMOS over nBuLay sits in an isolated p-well, which must be the hole of a closed
# NWell ring whose whole hole lies on the nBuLay. Magic takes the p-well from the
# nBuLay alone, so LVS does not see an open ring; this section does.
isolation_rings = nwell.data.each_merged.select { |ring| ring.holes > 0 }
unisolated = RBA::Region.new
nmos_gate.data.interacting(nbulay.data).each_merged do |gate|
  piece = RBA::Region.new(gate)
  held = isolation_rings.any? do |ring|
    hole = RBA::Region.new(ring).holes
    !piece.inside(hole).is_empty? && (hole - nbulay.data).is_empty?
  end
  unisolated.insert(gate) unless held
end
isolation_layer = guard_ring_layer(unisolated)
isolation_layer.output("ring.isolation", "NMOS gate over nBuLay not inside a closed NWell ring whose hole lies on nBuLay")

# TIE CELL
device_count = gate.count
ring_count = ptap_rings + ntap_rings
bare_layer = polygon_layer
if device_count == 0 && ring_count == 0
  bare_layer.insert(cell.bbox.empty? ? RBA::Box.new(0, 0, 1, 1) : cell.bbox)
end
bare_layer.output("ring.none", "cell with no device and no closed ring")

# A tie cell guards its neighbours, so each of its tie regions must be closed.
open_ties = RBA::Region.new
if device_count == 0
  [ptap.data, ntap.data].each { |ties| ties.each_merged { |tie| open_ties.insert(tie) if tie.holes == 0 } }
end
open_layer = guard_ring_layer(open_ties)
open_layer.output("ring.open", "tie region of a cell with no device that is not a closed ring")

# RESULT
counts = {
  "ring.ptap" => ptap_layer.count,
  "ring.ntap" => ntap_layer.count,
  "ring.distance" => distance_layer.count,
  "ring.isolation" => isolation_layer.count,
  "ring.none" => bare_layer.count,
  "ring.open" => open_layer.count,
}
failed = counts.select { |_, count| count > 0 }
if !failed.empty?
  guard_ring_stop("#{$top} fails, #{failed.map { |name, count| "#{name} #{count}" }.join(', ')}")
elsif device_count == 0
  puts "guard_ring: #{$top} clean, no devices, #{ring_count} closed rings"
else
  puts "guard_ring: #{$top} clean, #{device_count} devices in rings"
end
