# frozen_string_literal: true

module SpiralRule
  GRID = 0.005
  TAP_REACH = 2.0
  LEAD_BAND = 1.0
  MODEL = 'inductor2'
  TERMINALS = %w[LA LB SUB].freeze
  LENGTHS = %w[w s d].freeze
  COUNTS = { 'nr_r' => 1..1000, 'tm1' => 0..1, 'underpass' => 1..6, 'shield' => 0..1 }.freeze
  PARAMETERS = %w[nr_r w s d tm1 underpass shield].freeze
  LABELS = {
    'nr_r' => 'the turn count nr_r', 'w' => 'the width w', 's' => 'the spacing s',
    'd' => 'the inner diameter d', 'tm1' => 'the TopMetal1 stack tm1',
    'underpass' => 'the underpass metal', 'shield' => 'the shield'
  }.freeze
  METALS = %w[Metal1 Metal2 Metal3 Metal4 Metal5 TopMetal1 TopMetal2].freeze
  NUMBER = /\A[-+]?(\d+\.?\d*|\.\d+)(e[-+]?\d+)?(meg|[fpnumkgt])?\z/i.freeze

  def self.um(value)
    format('%.3f', value).sub(/\.?0+\z/, '')
  end

  def self.pieces(count)
    count == 1 ? '1 piece' : "#{count} pieces"
  end

  def self.key(device, name)
    value = device.parameter(name)
    LENGTHS.include?(name) ? (value / GRID).round : value.round
  end

  def self.value(device, name)
    return "#{um(device.parameter(name))} um" if LENGTHS.include?(name)
    return "#{key(device, name)} (#{METALS[key(device, name) - 1]})" if name == 'underpass'

    key(device, name).to_s
  end

  def self.line(device)
    PARAMETERS.map { |p| LENGTHS.include?(p) ? "#{p}=#{um(device.parameter(p))}u" : "#{p}=#{key(device, p)}" }.join(' ')
  end

  # KLayout's reader takes "20uu" as 20u and "4x" as 4, and fails without a message on an empty
  # value, so every inductor2 line is checked before it reads the file
  def self.check_schematic(path)
    raise "schematic #{path} does not exist" unless File.file?(path)

    lines = []
    File.foreach(path).with_index(1) do |text, number|
      if text.start_with?('+') && !lines.empty?
        lines[-1][0] += " #{text[1..]}"
      else
        lines << [text.dup, number]
      end
    end
    lines.each do |text, number|
      fields = text.gsub(/\s*=\s*/, '=').split
      next unless fields[0]&.match?(/\AX/i) && fields.any? { |f| f.casecmp?(MODEL) }

      where = "#{fields[0]} (line #{number})"
      given = fields.drop_while { |f| !f.casecmp?(MODEL) }.drop(1)
      given.each do |field|
        name, value = field.split('=', 2)
        raise "#{where}: #{MODEL} parameter #{field} is not name=value" unless value
        raise "#{where}: #{MODEL} parameter #{name} has no number, #{value}" unless value.match?(NUMBER)
      end
    end
  end

  def self.device_class
    cls = RBA::DeviceClass.new
    cls.name = MODEL
    cls.description = 'octagonal spiral inductor'
    TERMINALS.each { |t| cls.add_terminal(RBA::DeviceTerminalDefinition.new(t)) }
    PARAMETERS.each { |p| cls.add_parameter(RBA::DeviceParameterDefinition.new(p, p, 0.0, true)) }
    cls.equal_parameters = Compare.new
    cls.supports_parallel_combination = false
    cls.supports_serial_combination = false
    cls
  end

  # every length is compared exactly in steps of the 5 nm grid
  class Compare < RBA::GenericDeviceParameterCompare
    def less(a, b)
      (PARAMETERS.map { |p| SpiralRule.key(a, p) } <=> PARAMETERS.map { |p| SpiralRule.key(b, p) }).negative?
    end
  end

  class Extractor < RBA::GenericDeviceExtractor
    LAYERS = %w[marker halo tm2 tm1 topvia2 topvia1 metal5 via4 metal4 via3 metal3 via2 metal2 via1 metal1
                ring lead2 lead1].freeze
    STACK = [%w[topvia1 metal5], %w[via4 metal4], %w[via3 metal3], %w[via2 metal2], %w[via1 metal1]].freeze

    def initialize(dbu)
      create
      self.name = MODEL
      @dbu = dbu
      @grid = (GRID / dbu).round
    end

    def setup
      LAYERS.each { |layer| define_layer(layer, layer) }
      register_device_class(SpiralRule.device_class)
    end

    def get_connectivity(_layout, layers)
      index = LAYERS.each_with_index.to_h
      conn = RBA::Connectivity.new
      conn.connect(layers[index['marker']], layers[index['halo']])
      LAYERS.drop(1).each { |layer| conn.connect(layers[index['halo']], layers[index[layer]]) }
      conn
    end

    def extract_devices(geometry)
      layers = LAYERS.zip(geometry).to_h
      layers['marker'].merged.each do |polygon|
        box = polygon.bbox
        halo = RBA::Region.new(box.enlarged(reach, reach))
        local = layers.transform_values { |region| region & halo }
        @marker = polygon
        spiral(RBA::Region.new(polygon), halo, local)
      end
    end

    private

    def reach
      (TAP_REACH / @dbu).round
    end

    def um(value)
      "#{SpiralRule.um(value * @dbu)} um"
    end

    def spiral(marker, halo, layers)
      box = marker.bbox
      outside = halo - marker
      inside2 = (layers['tm2'] & marker).merged
      inside1 = (layers['tm1'] & marker).merged

      # leads: LA crosses the marker edge on TopMetal2, LB on TopMetal1 away from LA
      cross2 = layers['tm2'].merged.overlapping(marker).overlapping(outside)
      return problem("#{cross2.count} TopMetal2 leads cross the marker edge, not 1 (LA)") if cross2.count != 1

      la_out = cross2 & outside
      cross1 = layers['tm1'].merged.overlapping(marker).overlapping(outside)
      cross1 = RBA::Region.new(cross1.each.reject { |p| (RBA::Region.new(p) & outside).overlapping(la_out).count.positive? })
      return problem("#{cross1.count} TopMetal1 underpasses cross the marker edge apart from LA, not 1 (LB)") if cross1.count != 1

      la = layers['lead2'].overlapping(cross2)
      lb = layers['lead1'].overlapping(cross1)
      return problem('LA has no TopMetal2 just outside the marker') if la.count != 1
      return problem('LB has no TopMetal1 just outside the marker') if lb.count != 1

      rings = layers['ring'].merged.each.select { |p| p.bbox.contains?(box.p1) && p.bbox.contains?(box.p2) }
      return problem('no substrate tap ring around the marker') if rings.empty?

      ring = RBA::Region.new(rings[0])
      chain(inside2, inside1, layers['topvia2'] & marker, inside2.overlapping(cross2), inside1.overlapping(cross1))

      # turns along the half axis opposite the leads, and along each side half axis that no cut
      # crosses, innermost first
      c = box.center
      ends = { bottom: [c.x, box.bottom], top: [c.x, box.top], left: [box.left, c.y], right: [box.right, c.y] }
      axes = ends.transform_values { |x, y| RBA::Edge.new(c.x, c.y, x, y) }
      leads = side(la_out.bbox.center - c)
      across = { bottom: :top, top: :bottom, left: :right, right: :left }[leads]
      axes = [axes[across]] + axes.reject { |k, _| [leads, across].include?(k) }.values
      along = axes.map { |axis| crossings(inside2, axis) }
      turns = along[0].size
      return problem('the winding does not cross the half axis opposite the leads') if turns.zero?

      used = [0] + [1, 2].select { |i| along[i].size == turns }
      problem("no side half axis crosses the #{turns} turns that the axis opposite the leads crosses") if used.size == 1
      if inside2.count != turns
        problem("TopMetal2 inside the marker is in #{inside2.count} pieces for #{turns} turns, so the kit's deck reads nr_r=#{inside2.count}")
      end
      along = used.map { |i| along[i] }
      widths = along.flatten(1).map { |a, b| b - a }
      gaps = along.flat_map { |axis| axis.each_cons(2).map { |(_, a), (b, _)| b - a } }
      diameters = along.map { |axis| 2 * axis[0][0] }
      check('widths', widths)
      check('spacings', gaps)
      check('inner diameters', diameters)

      device = create_device
      device.trans = RBA::DCplxTrans.new(c.x * @dbu, c.y * @dbu)
      device.set_parameter('nr_r', turns)
      device.set_parameter('w', widths.min * @dbu)
      device.set_parameter('s', (gaps.min || 0) * @dbu)
      device.set_parameter('d', diameters.min * @dbu)
      device.set_parameter('tm1', stack(inside1, along, used.map { |i| axes[i] }))
      lowest, joined = underpass(inside1, marker, layers)
      device.set_parameter('underpass', lowest)
      device.set_parameter('shield', shield(marker, ring, layers['metal1'], joined))
      define_terminal(device, device_class.terminal_id('LA'), LAYERS.index('lead2'), la[0])
      define_terminal(device, device_class.terminal_id('LB'), LAYERS.index('lead1'), lb[0])
      define_terminal(device, device_class.terminal_id('SUB'), LAYERS.index('ring'), rings[0])
    end

    # The extractor sees each marker shifted, so a problem is logged on the marker, which KLayout
    # moves back into place. An error would stop the extraction, so it is logged as a warning.
    def problem(text)
      warn(text, @marker)
      nil
    end

    # pieces of `region` along the half axis `edge`, as distances from the centre
    def crossings(region, edge)
      length = ->(point) { (point - edge.p1).abs.round }
      (RBA::Edges.new(edge) & region).merged.each.map { |e| [length.call(e.p1), length.call(e.p2)].minmax }.sort
    end

    # TopMetal2 and TopMetal1 pieces joined by TopVia2 must form one chain from LA to LB
    def chain(inside2, inside1, vias, la, lb)
      upper = inside2.each.to_a
      lower = inside1.each.to_a
      pieces = upper + lower
      links = Array.new(pieces.size) { [] }
      upper.each_with_index do |a, i|
        cuts = vias.overlapping(RBA::Region.new(a))
        lower.each_with_index do |b, j|
          next if cuts.overlapping(RBA::Region.new(b)).is_empty?

          links[i] << upper.size + j
          links[upper.size + j] << i
        end
      end
      first = upper.index { |p| la.each.any? { |q| q == p } }
      last = lower.index { |p| lb.each.any? { |q| q == p } }
      return problem('the winding has no piece at LA or LB inside the marker') unless first && last

      last += upper.size

      seen = [first]
      seen.each { |i| links[i].each { |j| seen << j unless seen.include?(j) } }
      return problem('the winding is open between LA and LB inside the marker') unless seen.include?(last)
      loose = pieces.size - seen.size
      return problem("#{SpiralRule.pieces(loose)} of TopMetal1 or TopMetal2 inside the marker not joined to the winding") if loose.positive?

      edges = links.sum(&:size) / 2
      return if edges == pieces.size - 1 && links.all? { |l| l.size <= 2 } && links[first].size == 1 && links[last].size == 1

      problem('the winding branches or closes a loop between LA and LB inside the marker')
    end

    def stack(inside1, along, axes)
      under = axes.map { |axis| crossings(inside1, axis) }
      return 1 if under == along
      return 0 if under.all?(&:empty?)

      problem('TopMetal1 lies under only part of the winding on the measured half axes')
      0
    end

    def side(offset)
      return offset.y.negative? ? :bottom : :top if offset.y.abs > offset.x.abs

      offset.x.negative? ? :left : :right
    end

    # the lowest metal joined to the winding's TopMetal1 through vias inside the marker, with what
    # it holds of Metal1
    def underpass(inside1, marker, layers)
      return [7, RBA::Region.new] if inside1.is_empty?

      joined = inside1
      lowest = 6
      STACK.each_with_index do |(via, metal), i|
        cuts = (layers[via] & marker).overlapping(joined)
        joined = (layers[metal] & marker).merged.overlapping(cuts)
        return [lowest, RBA::Region.new] if joined.is_empty?

        lowest = 5 - i
      end
      [lowest, joined]
    end

    # Metal1 under the marker that is joined to the tap ring, every other piece being underpass
    def shield(marker, ring, metal1, underpass)
      metal1 = metal1.merged
      strips = metal1.overlapping(ring).overlapping(marker)
      loose = (metal1 & marker).merged.not_overlapping(strips).not_overlapping(underpass)
      problem("#{SpiralRule.pieces(loose.count)} of Metal1 under the marker not joined to the tap ring") unless loose.is_empty?
      strips.is_empty? ? 0 : 1
    end

    def check(what, values)
      if values.uniq.size > 1
        problem("#{what} on the measured half axes differ, #{values.minmax.map { |v| um(v) }.join(' to ')}")
      end
      off = values.reject { |v| (v % @grid).zero? }
      problem("#{what} of #{off.uniq.map { |v| um(v) }.join(', ')} off the 5 nm grid") unless off.empty?
    end
  end

  # reads "X... LA LB SUB inductor2 w=..u s=..u d=..u nr_r=.. tm1=.. underpass=.. shield=.." as a device
  class Reader < RBA::NetlistSpiceReaderDelegate
    def wants_subcircuit(name)
      name.casecmp?(MODEL)
    end

    def element(circuit, element, name, model, value, nets, params)
      return super unless element == 'X' && model.casecmp?(MODEL)

      error("X#{name}: #{MODEL} has #{nets.size} nets, not #{TERMINALS.size}") if nets.size != TERMINALS.size
      extra = params.keys.map(&:downcase) - PARAMETERS
      error("X#{name}: #{MODEL} has no parameter #{extra.join(', ')}") unless extra.empty?
      cls = circuit.netlist.device_class_by_name(MODEL)
      cls ||= SpiralRule.device_class.tap { |c| circuit.netlist.add(c) }
      device = circuit.create_device(cls, name)
      TERMINALS.each_with_index { |t, i| device.connect_terminal(t, nets[i]) }
      PARAMETERS.each { |p| device.set_parameter(p, parameter(name, p, params[p.upcase])) }
      true
    end

    private

    def parameter(name, key, given)
      error("X#{name}: #{MODEL} has no #{key}") if given.nil?
      if LENGTHS.include?(key)
        given *= 1e6
        error("X#{name}: #{key} #{SpiralRule.um(given)} um is not positive") unless given.positive?
        error("X#{name}: #{key} #{SpiralRule.um(given)} um is off the 5 nm grid") if ((given / GRID) - (given / GRID).round).abs > 1e-6
      else
        error("X#{name}: #{key} #{given} is not a whole number") if given != given.round
        error("X#{name}: #{key} #{given.round} is outside #{COUNTS[key].minmax.join(' to ')}") unless COUNTS[key].cover?(given.round)
      end
      given
    end
  end
end

begin
  raise 'no layout given (-rd input=GDS)' unless $input
  raise 'no schematic given (-rd schematic=SPICE)' unless $schematic
  raise "layout #{$input} does not exist" unless File.file?($input)

  report_lvs(File.expand_path($report)) if $report
  $top ? source(File.expand_path($input), $top) : source(File.expand_path($input))
  flat
  threads(1)

  activ = input(1, 0)
  psd = input(14, 0)
  cont = input(6, 0)
  metal1 = input(8, 0)
  via1 = input(19, 0)
  metal2 = input(10, 0)
  via2 = input(29, 0)
  metal3 = input(30, 0)
  via3 = input(49, 0)
  metal4 = input(50, 0)
  via4 = input(66, 0)
  metal5 = input(67, 0)
  topvia1 = input(125, 0)
  topmetal1 = input(126, 0)
  topvia2 = input(133, 0)
  topmetal2 = input(134, 0)
  ind = input(27, 0)

  # the winding inside the marker joins nothing but the device
  ptap = activ & psd
  halo = ind.extents.sized(SpiralRule::TAP_REACH)
  band = ind.sized(SpiralRule::LEAD_BAND) - ind
  lead2 = topmetal2 & band
  lead1 = topmetal1 & band
  topmetal2_con = topmetal2 - ind
  topmetal1_con = topmetal1 - ind

  extractor = SpiralRule::Extractor.new(dbu)
  extract_devices(extractor, {
    'marker' => ind, 'halo' => halo, 'tm2' => topmetal2 & halo, 'tm1' => topmetal1 & halo,
    'topvia2' => topvia2 & ind, 'topvia1' => topvia1 & ind, 'metal5' => metal5 & ind,
    'via4' => via4 & ind, 'metal4' => metal4 & ind, 'via3' => via3 & ind, 'metal3' => metal3 & ind,
    'via2' => via2 & ind, 'metal2' => metal2 & ind, 'via1' => via1 & ind, 'metal1' => metal1 & halo,
    'ring' => ptap, 'lead2' => lead2, 'lead1' => lead1
  })

  # connectivity
  connect(ptap, cont)
  connect(cont, metal1)
  connect(metal1, via1)
  connect(via1, metal2)
  connect(metal2, via2)
  connect(via2, metal3)
  connect(metal3, via3)
  connect(via3, metal4)
  connect(metal4, via4)
  connect(via4, metal5)
  connect(metal5, topvia1)
  connect(topvia1, topmetal1_con)
  connect(topmetal1_con, topvia2)
  connect(topvia2, topmetal2_con)
  connect(lead2, topmetal2_con)
  connect(lead1, topmetal1_con)
  [[metal1, 8], [metal2, 10], [metal3, 30], [metal4, 50], [metal5, 67],
   [topmetal1_con, 126], [topmetal2_con, 134]].each do |layer, number|
    connect(layer, labels(number, 25))
  end

  SpiralRule.check_schematic($schematic)
  schematic(File.expand_path($schematic), RBA::NetlistSpiceReader.new(SpiralRule::Reader.new))
  reasons = []
  reasons << 'no IND marker (27/0) in the layout, so no spiral is recognised' if ind.is_empty?

  # port nets joined or split in the layout, read from the labels before pins are made
  circuit = netlist.top_circuit
  raise 'the layout has more than one top cell, give -rd top=CELL' unless circuit

  extractor.each_log_entry do |entry|
    at = entry.geometry.bbox.center
    reasons << "spiral at (#{SpiralRule.um(at.x)}, #{SpiralRule.um(at.y)}): #{entry.message}"
  end

  reference = schematic.circuit_by_name(circuit.name)
  ports = []
  reference&.each_pin { |pin| ports << pin.name.upcase }
  nets = Hash.new(0)
  circuit.each_net do |net|
    names = net.name.to_s.upcase.split(',') & ports
    names.each { |name| nets[name] += 1 }
    reasons << "#{names[0..-2].join(', ')} and #{names[-1]} are one net (shorted)" if names.size > 1
  end
  nets.each { |name, count| reasons << "#{name} is split over #{count} nets (open)" if count > 1 }

  # The layout is extracted flat, so a net carries the labels of every cell it passes through. Each
  # terminal is named by the one label that the schematic's top cell knows, where there is one.
  known = []
  reference&.each_net { |net| known << net.name.to_s.upcase }
  named = lambda do |net|
    return '(none)' unless net

    names = net.expanded_name.split(',').select { |n| known.include?(n.upcase) }
    names.size == 1 ? names[0] : net.expanded_name
  end
  found = circuit.each_device.select { |d| d.device_class.name == SpiralRule::MODEL }.map do |device|
    at = device.trans.disp
    terminals = SpiralRule::TERMINALS.map do |t|
      "#{t}=#{named.call(device.net_for_terminal(device.device_class.terminal_id(t)))}"
    end
    [at.x, at.y, "spiral at (#{SpiralRule.um(at.x)}, #{SpiralRule.um(at.y)}): #{SpiralRule.line(device)} #{terminals.join(' ')}"]
  end

  netlist.make_top_level_pins
  netlist.purge_nets
  align
  matched = compare

  xref = lvs_data.xref
  xref.each_circuit_pair do |pair|
    drawn = pair.first
    wanted = pair.second
    unless drawn && wanted
      reasons << "cell #{(drawn || wanted).name} is only in the #{drawn ? 'layout' : 'schematic'}"
      next
    end

    # the compare leaves a spiral with other parameters unpaired, so pair them here
    extra = []
    missing = []
    xref.each_device_pair(pair) do |devices|
      extra << devices.first if devices.first && !devices.second
      missing << devices.second if devices.second && !devices.first
    end
    spirals = ->(list) { list.select { |d| d.device_class.name.casecmp?(SpiralRule::MODEL) } }
    if spirals.call(extra).size == spirals.call(missing).size
      spirals.call(extra).zip(spirals.call(missing)).each do |a, b|
        differ = SpiralRule::PARAMETERS.reject { |p| SpiralRule.key(a, p) == SpiralRule.key(b, p) }
        differ.each do |p|
          reasons << "device #{b.expanded_name}: #{SpiralRule::LABELS[p]} is #{SpiralRule.value(a, p)} " \
                     "in the layout and #{SpiralRule.value(b, p)} in the schematic"
        end
        reasons << "device #{b.expanded_name}: the spiral is connected otherwise in the layout" if differ.empty?
        extra.delete(a)
        missing.delete(b)
      end
    end
    missing.each { |d| reasons << "device #{d.expanded_name} (#{d.device_class.name}) of the schematic is missing in the layout" }
    extra.each { |d| reasons << "device #{d.expanded_name} (#{d.device_class.name}) of the layout is not in the schematic" }

    # pins by name, since the compare pairs nets by topology alone
    pins = []
    drawn.each_pin { |pin| pins.concat(pin.name.to_s.upcase.split(',')) }
    wanted.each_pin do |pin|
      reasons << "pin #{pin.name} of the schematic is not a pin of the layout" unless pins.include?(pin.name.upcase)
    end
    xref.each_net_pair(pair) do |net|
      a = net.first
      b = net.second
      next unless a && b && b.pin_count.positive? && !a.name.to_s.empty?
      next if a.name.upcase.split(',').include?(b.name.upcase)

      reasons << "net #{a.name} of the layout takes the place of net #{b.name} of the schematic"
    end
  end
  reasons << 'the netlists differ, see the report' if reasons.empty? && !matched
rescue StandardError => e
  puts "spiral LVS: error: #{e.message.lines.first.strip}"
  exit(2)
end

found.sort.each { |_, _, line| puts line }
if reasons.empty?
  puts 'spiral LVS: match'
  exit(0)
end
puts 'spiral LVS: mismatch'
reasons.uniq.each { |reason| puts "  #{reason}" }
exit(1)
