# ============================================================================
#  wide_space.drc  Space beside wide metal, two wide lines included
# ============================================================================
# KLayout DRC deck, run as
#   klayout -b -r checks/wide_space.drc -rd input=CELL.gds -rd report=OUT.lyrdb
#
# The kit's deck checks M1.e, M1.f, Mn.e, Mn.f and TM2.bR as the space
# between a metal layer and its own wide part.  KLayout shields that check,
# and where the other line is wide too, its own edge in the wide part lies
# on the path between the pair, so a space between two wide lines is never
# reported.  Here every space of the layer is found in one shielded check
# of the layer alone, and a pair is kept when either of its edges runs
# along the boundary of the wide part.

require 'json'

source($input)
report("Spacing beside wide metal", $report)
flat

json = File.join(ENV['PDK_ROOT'] || '/opt/pdk',
                 'ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json')
rules = JSON.parse(File.read(json))['drc_rules']

def need(rules, key)
  value = rules[key]
  raise "wide_space: rule value #{key} is missing from the kit's JSON" if value.nil?
  value.to_f
end

# An edge's line, as its reduced direction and offset, and its span along
# that direction, so that collinear edges share a key and overlap by span
def line_of(edge)
  dx, dy = edge.dx, edge.dy
  dx, dy = -dx, -dy if dx < 0 || (dx == 0 && dy < 0)
  g = dx.gcd(dy)
  dx, dy = dx / g, dy / g
  [dx, dy, dx * edge.p1.y - dy * edge.p1.x]
end

def span_of(edge)
  dx, dy = line_of(edge)
  [edge.p1, edge.p2].map { |p| p.x * dx + p.y * dy }.sort
end

# name, layer, value key, width key, parallel-run key, region left out
checks = [
  ['M1.e', [8, 0], 'M1_e', 'M1_e_w', 'M1_e_cr'],
  ['M1.f', [8, 0], 'M1_f', 'M1_f_w', 'M1_f_cr'],
]
[[2, 10], [3, 30], [4, 50], [5, 67]].each do |n, gds|
  checks << ["M#{n}.e", [gds, 0], 'Mn_e', 'Mn_e_w', 'Mn_e_cr']
  checks << ["M#{n}.f", [gds, 0], 'Mn_f', 'Mn_f_w', 'Mn_f_cr']
end
checks << ['TM2.bR', [134, 0], 'TM2_bR', 'TM2_bR_w', 'TM2_bR_cr', [27, 0]]

checks.each do |name, layer, value_key, width_key, run_key, skip|
  value = need(rules, value_key)
  half = need(rules, width_key) / 2
  run = need(rules, run_key)
  metal = polygons(*layer)
  wide = (skip ? metal - polygons(*skip) : metal).sized(-half.um).sized(half.um)
  pairs = metal.space(value.um, projection, projection_limits(run.um + 0.001.um, nil))
  along = {}
  wide.edges.data.each { |edge| (along[line_of(edge)] ||= []) << span_of(edge) }
  kept = RBA::EdgePairs::new
  pairs.data.each do |pair|
    hit = [pair.first, pair.second].any? do |edge|
      a, b = span_of(edge)
      (along[line_of(edge)] || []).any? { |c, d| [b, d].min > [a, c].max }
    end
    kept.insert(pair) if hit
  end
  DRC::DRCLayer::new(self, kept).output(name,
    "#{name}: space under #{value} um beside a line wider than #{2 * half} um, " \
    "parallel run over #{run} um")
end
