# frozen_string_literal: true

module SpiralRule
  GRID = 0.005
  TAP_REACH = 2.0
  PARAMETERS = %w[turns width spacing diameter].freeze
  TERMINALS = %w[LA LB SUB].freeze

  def self.um(value)
    format('%.3f', value).sub(/\.?0+\z/, '')
  end

  def self.key(device, name)
    value = device.parameter(name)
    name == 'turns' ? value.round : (value / GRID).round
  end

  def self.value(device, name)
    name == 'turns' ? key(device, name).to_s : "#{um(device.parameter(name))} um"
  end

  def self.line(device)
    PARAMETERS.map { |p| p == 'turns' ? "turns=#{key(device, p)}" : "#{p}=#{um(device.parameter(p))}u" }.join(' ')
  end

  def self.device_class
    cls = RBA::DeviceClass.new
    cls.name = 'spiral'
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
    attr_reader :problems, :found

    def initialize(dbu)
      create
      self.name = 'spiral'
      @dbu = dbu
      @grid = (GRID / dbu).round
      @problems = []
      @found = []
    end

    def setup
      define_layer('marker', 'IND marker')
      define_layer('body', 'TopMetal2 winding inside the marker, less the pads')
      define_layer('pads', 'TopMetal2 port pads on the marker edge')
      define_layer('ring', 'p+ substrate tap')
      define_layer('halo', 'marker grown to reach its tap ring')
      register_device_class(SpiralRule.device_class)
    end

    def get_connectivity(_layout, layers)
      marker, body, pads, ring, halo = layers
      conn = RBA::Connectivity.new
      conn.connect(marker, marker)
      conn.connect(marker, body)
      conn.connect(marker, pads)
      conn.connect(marker, halo)
      conn.connect(halo, ring)
      conn
    end

    def extract_devices(geometry)
      markers, body, pads, ring, halo = geometry
      markers.merged.each do |polygon|
        marker = RBA::Region.new(polygon)
        taps = ring.interacting(halo.interacting(marker))
        spiral(marker, body & marker, (pads & marker).merged, taps)
      end
    end

    private

    def spiral(marker, body, pads, ring)
      box = marker.bbox
      where = "spiral at (#{SpiralRule.um(box.center.x * @dbu)}, #{SpiralRule.um(box.center.y * @dbu)})"
      la = pads.interacting(body)
      lb = pads.not_interacting(body)
      return @problems << "#{where}: #{pads.count} port pads on the marker edge, not 2" if pads.count != 2
      return @problems << "#{where}: neither or both pads are joined to the winding" if la.count != 1
      return @problems << "#{where}: no substrate tap ring beside the marker" if ring.is_empty?

      # crossings of the right flats with the positive x axis, innermost first
      axis = RBA::Edges.new(RBA::Edge.new(box.center.x, box.center.y, box.right, box.center.y))
      crossings = (axis & body).merged.each.map { |e| [e.x1, e.x2].minmax }.sort
      return @problems << "#{where}: no winding on the positive x axis" if crossings.empty?

      widths = crossings.map { |a, b| b - a }
      gaps = crossings.each_cons(2).map { |(_, a), (b, _)| b - a }
      inner = 2 * crossings[0][0] - box.left - box.right
      check(where, 'widths', widths)
      check(where, 'spacings', gaps)
      check(where, 'inner diameters', [inner])

      device = create_device
      device.set_parameter('turns', crossings.size)
      device.set_parameter('width', widths.min * @dbu)
      device.set_parameter('spacing', (gaps.min || 0) * @dbu)
      device.set_parameter('diameter', inner * @dbu)
      define_terminal(device, device_class.terminal_id('LA'), 2, la[0])
      define_terminal(device, device_class.terminal_id('LB'), 2, lb[0])
      define_terminal(device, device_class.terminal_id('SUB'), 3, ring[0])
      @found << "#{where}: #{SpiralRule.line(device)}"
    end

    def check(where, what, values)
      if values.uniq.size > 1
        range = values.minmax.map { |v| "#{SpiralRule.um(v * @dbu)} um" }.join(' to ')
        @problems << "#{where}: #{what} along the x axis differ, #{range}"
      end
      off = values.reject { |v| (v % @grid).zero? }
      return if off.empty?

      @problems << "#{where}: #{what} of #{off.map { |v| "#{SpiralRule.um(v * @dbu)} um" }.join(', ')} off the 5 nm grid"
    end
  end

  # reads "X... LA LB SUB spiral turns=.. width=..u spacing=..u diameter=..u" as a device
  class Reader < RBA::NetlistSpiceReaderDelegate
    def wants_subcircuit(name)
      name.casecmp?('spiral')
    end

    def element(circuit, element, name, model, value, nets, params)
      return super unless element == 'X' && model.casecmp?('spiral')

      error("X#{name}: spiral has #{nets.size} nets, not #{TERMINALS.size}") if nets.size != TERMINALS.size
      cls = circuit.netlist.device_class_by_name('spiral')
      cls ||= SpiralRule.device_class.tap { |c| circuit.netlist.add(c) }
      device = circuit.create_device(cls, name)
      TERMINALS.each_with_index { |t, i| device.connect_terminal(t, nets[i]) }
      PARAMETERS.each do |p|
        given = params[p.upcase]
        error("X#{name}: spiral has no #{p}") if given.nil?
        if p == 'turns'
          error("X#{name}: turns #{given} is not a whole number") if given != given.round
        else
          given *= 1e6
          error("X#{name}: #{p} #{SpiralRule.um(given)} um is off the 5 nm grid") if ((given / GRID) - (given / GRID).round).abs > 1e-6
        end
        device.set_parameter(p, given)
      end
      true
    end
  end
end

begin
  raise 'no layout given (-rd input=GDS)' unless $input
  raise 'no schematic given (-rd schematic=SPICE)' unless $schematic
  raise "layout #{$input} does not exist" unless File.file?($input)

  report_lvs(File.expand_path($report)) if $report
  $top ? source(File.expand_path($input), $top) : source(File.expand_path($input))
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
  topmetal2_pin = input(134, 2)
  ind = input(27, 0)

  # device body and port pads
  ptap = activ & psd
  pads = topmetal2_pin.and(topmetal2).and(ind).interacting(ind.edges)
  topmetal2_body = (topmetal2 & ind) - pads
  # TopMetal1 is winding only where it lies wholly under TopMetal2, otherwise it is underpass
  topmetal1_body = (topmetal1 & ind).inside(topmetal2 & ind) - pads
  topmetal2_con = topmetal2 - topmetal2_body
  topmetal1_con = topmetal1 - topmetal1_body

  extractor = SpiralRule::Extractor.new(dbu)
  extract_devices(extractor, {
    'marker' => ind, 'body' => topmetal2_body, 'pads' => pads,
    'ring' => ptap, 'halo' => ind.sized(SpiralRule::TAP_REACH)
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
  connect(pads, topmetal2_con)
  [[metal1, 8], [metal2, 10], [metal3, 30], [metal4, 50], [metal5, 67],
   [topmetal1_con, 126], [topmetal2_con, 134]].each do |layer, number|
    connect(layer, labels(number, 25))
  end

  schematic(File.expand_path($schematic), RBA::NetlistSpiceReader.new(SpiralRule::Reader.new))
  reasons = extractor.problems.dup
  reasons << 'no IND marker (27/0) in the layout, so no spiral is recognised' if ind.is_empty?

  # port nets joined or split in the layout, read from the labels before pins are made
  circuit = netlist.top_circuit
  raise 'the layout has more than one top cell, give -rd top=CELL' unless circuit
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

  netlist.make_top_level_pins
  netlist.purge_nets
  matched = compare

  xref = lvs_data.xref
  xref.each_circuit_pair do |pair|
    drawn, wanted = pair.first, pair.second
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
    spirals = ->(list) { list.select { |d| d.device_class.name.casecmp?('spiral') } }
    if spirals.call(extra).size == spirals.call(missing).size
      spirals.call(extra).zip(spirals.call(missing)).each do |a, b|
        differ = SpiralRule::PARAMETERS.reject { |p| SpiralRule.key(a, p) == SpiralRule.key(b, p) }
        differ.each do |p|
          reasons << "device #{b.expanded_name}: #{p} is #{SpiralRule.value(a, p)} in the layout " \
                     "and #{SpiralRule.value(b, p)} in the schematic"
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
    drawn.each_pin { |pin| pins << pin.name.to_s.upcase }
    wanted.each_pin do |pin|
      reasons << "pin #{pin.name} of the schematic is not a pin of the layout" unless pins.include?(pin.name.upcase)
    end
    xref.each_net_pair(pair) do |net|
      a, b = net.first, net.second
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

extractor.found.each { |line| puts line }
if reasons.empty?
  puts 'spiral LVS: match'
  exit(0)
end
puts 'spiral LVS: mismatch'
reasons.uniq.each { |reason| puts "  #{reason}" }
exit(1)
