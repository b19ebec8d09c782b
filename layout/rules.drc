# exit status 2 when the layout or a rule cannot be checked, 1 on violations
def stop(message)
  $stderr.puts("rules: #{message}")
  exit(2)
end

# arguments and layout
stop("no gds given") if $gds.to_s.empty?
stop("no report given") if $report.to_s.empty?
stop("no file #{$gds}") unless File.file?($gds)

layout = RBA::Layout.new
begin
  layout.read($gds)
rescue => failure
  stop("cannot read #{$gds}: #{failure.message}")
end

if $top.to_s.empty?
  tops = layout.top_cells
  stop("#{$gds} has #{tops.size} top cells, give one with -rd top=CELL") if tops.size != 1
  top = tops.first
else
  top = layout.cell($top)
  stop("#{$gds} has no cell #{$top}") unless top
end
stop("cell #{top.name} in #{$gds} is empty") if top.bbox.empty?

# flat, because the rules below work on the regions behind the layers
flat
threads(1)
source(top)

activ = input(1, 0)
psd = input(14, 0)
nsd_block = input(7, 21)
nwell = input(31, 0)
pwell_block = input(46, 21)
ind = input(27, 0)

metals = {
  'M1' => input(8, 0),
  'M2' => input(10, 0),
  'M3' => input(30, 0),
  'M4' => input(50, 0),
  'M5' => input(67, 0),
  'TM2' => input(134, 0)
}

# name, description, markers
rules = []

# N+ and ties as the kit derives them: N+ is Activ without pSD or nSD block,
# the substrate lies outside NWell and PWell block, and ThickGateOx changes neither
substrate_nplus = activ - psd - nsd_block - nwell - pwell_block
substrate_tie = (activ & psd) - nwell - pwell_block

rules << ['LU.b', 'N+ Activ outside a well farther than 20 um from a pSD substrate tie', lambda {
  # the disc is a 256-gon inside the circle, so a point within a nanometre
  # of 20 um may be flagged but none beyond it is missed
  radius = 20.0 / dbu
  corners = 256
  disc = RBA::Polygon.new((0...corners).map do |i|
    angle = 2 * Math::PI * i / corners
    RBA::Point.new((radius * Math.cos(angle)).round, (radius * Math.sin(angle)).round)
  end)
  reach = substrate_tie.data.minkowski_sum(disc)
  substrate_nplus.data - reach
}]

# edges bounding a part wider than width, facing metal of the same polygon or
# another closer than space over a run longer than run
def beside_wide(metal, width, run, space, neighbours = metal)
  wide = metal.sized(-width / 2).sized(width / 2)
  wide_edges = neighbours.edges & wide.edges
  pairs = wide_edges.separation(neighbours.edges, space, projection, projection_limits(run + dbu, nil))
  # two wide lines face each other twice, once from each side
  unique = {}
  pairs.data.each do |pair|
    key = [pair.first.to_s, pair.second.to_s].sort
    unique[key] ||= pair
  end
  markers = RBA::EdgePairs.new
  unique.each_value { |pair| markers.insert(pair) }
  markers
end

metals.each do |name, metal|
  next if name == 'TM2'
  width, space = name == 'M1' ? [0.3, 0.22] : [0.39, 0.24]
  rules << ["#{name}.wide", "#{name} space below #{space} um beside a line wider than #{width} um over a run above 1 um",
            lambda { beside_wide(metal, width, 1.0, space) }]
  rules << ["#{name}.wide10", "#{name} space below 0.6 um beside a line wider than 10 um over a run above 10 um",
            lambda { beside_wide(metal, 10.0, 10.0, 0.6) }]
end

# the kit does not apply the TopMetal2 rule inside inductors
rules << ['TM2.wide', 'TM2 space below 5 um beside a line wider than 5 um over a run above 50 um, outside IND', lambda {
  beside_wide(metals['TM2'] - ind, 5.0, 50.0, 5.0, metals['TM2'])
}]

# counts and report
database = RBA::ReportDatabase.new("own rules on #{top.name}")
database.top_cell_name = top.name
database.original_file = $gds
report_cell = database.create_cell(top.name)
to_um = RBA::CplxTrans.new(dbu)

violations = 0
failed = []
rules.each do |name, description, markers|
  begin
    found = markers.call
    category = database.create_category(name)
    category.description = description
    database.create_items(report_cell.rdb_id, category.rdb_id, to_um, found)
    puts("rule #{name} #{found.count}")
    violations += found.count
  rescue => failure
    $stderr.puts("rules: cannot evaluate #{name}: #{failure.message}")
    failed << name
  end
end
$stdout.flush

begin
  database.save($report)
rescue => failure
  stop("cannot write #{$report}: #{failure.message}")
end

stop("rules not evaluated: #{failed.join(' ')}") unless failed.empty?
exit(violations > 0 ? 1 : 0)
