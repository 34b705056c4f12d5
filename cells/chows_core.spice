.subckt chows_core VDD VSS VREF VINP VINN CLKS RST_N comp_clk dec
+ p_a3 p_a2 p_a1 p_a0 p_b3 p_b2 p_b1 p_b0 p_l4 p_l3 p_l2 p_l1 p_l0
+ n_a3 n_a2 n_a1 n_a0 n_b3 n_b2 n_b1 n_b0 n_l4 n_l3 n_l2 n_l1 n_l0
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0

* comparator and trim pair
* read first, so that a seed draws its mismatch as in the trim bench, whose code it takes
xcomparator top_p top_n comp_clk TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 dec VREF VDD VSS comparator

* samplers
xsampler_p VINP top_p CLKS RST_N VREF VDD VSS sampler
xsampler_n VINN top_n CLKS RST_N VREF VDD VSS sampler

* p array and its drivers
xdac_p top_p p_plate_a256 p_plate_b256 p_plate_a128 p_plate_b128 p_plate_a64 p_plate_b64 p_plate_a32 p_plate_b32 p_plate_l16 p_plate_l8 p_plate_l4 p_plate_l2 p_plate_l1 VSS cdac
xdriver_p_a256 p_a3 p_plate_a256 VDD VREF VSS driver units=128
xdriver_p_b256 p_b3 p_plate_b256 VDD VREF VSS driver units=128
xdriver_p_a128 p_a2 p_plate_a128 VDD VREF VSS driver units=64
xdriver_p_b128 p_b2 p_plate_b128 VDD VREF VSS driver units=64
xdriver_p_a64 p_a1 p_plate_a64 VDD VREF VSS driver units=32
xdriver_p_b64 p_b1 p_plate_b64 VDD VREF VSS driver units=32
xdriver_p_a32 p_a0 p_plate_a32 VDD VREF VSS driver units=16
xdriver_p_b32 p_b0 p_plate_b32 VDD VREF VSS driver units=16
xdriver_p_l16 p_l4 p_plate_l16 VDD VREF VSS driver units=16
xdriver_p_l8 p_l3 p_plate_l8 VDD VREF VSS driver units=8
xdriver_p_l4 p_l2 p_plate_l4 VDD VREF VSS driver units=4
xdriver_p_l2 p_l1 p_plate_l2 VDD VREF VSS driver units=2
xdriver_p_l1 p_l0 p_plate_l1 VDD VREF VSS driver units=1

* n array and its drivers
xdac_n top_n n_plate_a256 n_plate_b256 n_plate_a128 n_plate_b128 n_plate_a64 n_plate_b64 n_plate_a32 n_plate_b32 n_plate_l16 n_plate_l8 n_plate_l4 n_plate_l2 n_plate_l1 VSS cdac
xdriver_n_a256 n_a3 n_plate_a256 VDD VREF VSS driver units=128
xdriver_n_b256 n_b3 n_plate_b256 VDD VREF VSS driver units=128
xdriver_n_a128 n_a2 n_plate_a128 VDD VREF VSS driver units=64
xdriver_n_b128 n_b2 n_plate_b128 VDD VREF VSS driver units=64
xdriver_n_a64 n_a1 n_plate_a64 VDD VREF VSS driver units=32
xdriver_n_b64 n_b1 n_plate_b64 VDD VREF VSS driver units=32
xdriver_n_a32 n_a0 n_plate_a32 VDD VREF VSS driver units=16
xdriver_n_b32 n_b0 n_plate_b32 VDD VREF VSS driver units=16
xdriver_n_l16 n_l4 n_plate_l16 VDD VREF VSS driver units=16
xdriver_n_l8 n_l3 n_plate_l8 VDD VREF VSS driver units=8
xdriver_n_l4 n_l2 n_plate_l4 VDD VREF VSS driver units=4
xdriver_n_l2 n_l1 n_plate_l2 VDD VREF VSS driver units=2
xdriver_n_l1 n_l0 n_plate_l1 VDD VREF VSS driver units=1

* control line loads
* about 150 um of Metal2 from the controller's edge to each driver, at 0.04 fF/um
xwire_p_a3 p_a3 VSS cparasitic c=6f
xwire_p_b3 p_b3 VSS cparasitic c=6f
xwire_p_a2 p_a2 VSS cparasitic c=6f
xwire_p_b2 p_b2 VSS cparasitic c=6f
xwire_p_a1 p_a1 VSS cparasitic c=6f
xwire_p_b1 p_b1 VSS cparasitic c=6f
xwire_p_a0 p_a0 VSS cparasitic c=6f
xwire_p_b0 p_b0 VSS cparasitic c=6f
xwire_p_l4 p_l4 VSS cparasitic c=6f
xwire_p_l3 p_l3 VSS cparasitic c=6f
xwire_p_l2 p_l2 VSS cparasitic c=6f
xwire_p_l1 p_l1 VSS cparasitic c=6f
xwire_p_l0 p_l0 VSS cparasitic c=6f
xwire_n_a3 n_a3 VSS cparasitic c=6f
xwire_n_b3 n_b3 VSS cparasitic c=6f
xwire_n_a2 n_a2 VSS cparasitic c=6f
xwire_n_b2 n_b2 VSS cparasitic c=6f
xwire_n_a1 n_a1 VSS cparasitic c=6f
xwire_n_b1 n_b1 VSS cparasitic c=6f
xwire_n_a0 n_a0 VSS cparasitic c=6f
xwire_n_b0 n_b0 VSS cparasitic c=6f
xwire_n_l4 n_l4 VSS cparasitic c=6f
xwire_n_l3 n_l3 VSS cparasitic c=6f
xwire_n_l2 n_l2 VSS cparasitic c=6f
xwire_n_l1 n_l1 VSS cparasitic c=6f
xwire_n_l0 n_l0 VSS cparasitic c=6f
* the comparator clock runs the length of the array and back to the controller
xwire_comp_clk comp_clk VSS cparasitic c=15f
xwire_dec dec VSS cparasitic c=8f
xwire_clks CLKS VSS cparasitic c=15f

.ends chows_core
