shifter: stand-in deck of the crossings report tests
* ==============================================================================
* crossings_bench.sp                 Deck whose messages the report looks for
* ==============================================================================
.control
echo "output stuck low"
echo "no edge after $&t_edge s"
echo "delay_ns = $&delay_ns"
.endc
.end
