# alcora_band_select

The band-select search picks the band code of `alcora_vco` whose tuning range reaches a
synthesizer's target while the loop filter holds Vtune at 0.6 V. It counts the edges of the
prescaled clock (fb_clk, the VCO divided by 16) over a window of the reference clock, compares
the count with the target through fixed ratios at each code, and ends with the code on `band`.
The RTL is synthesisable SystemVerilog for yosys (read_slang) and OpenROAD on sky130_fd_sc_hd.

| File | Module | Contents |
|---|---|---|
| `alcora_band_select.sv` | alcora_band_select | top level: start detection, search state machine, boundary test |
| `alcora_band_counter.sv` | alcora_band_counter | fb_clk domain: gate synchronisers, rising and falling edge counters |
| `alcora_sync.sv` | alcora_sync | two-flop synchroniser with a parameterised reset value |
| `alcora_reset_sync.sv` | alcora_reset_sync | reset synchroniser, asserted asynchronously, released on the second clock edge |

## Ports

| Port | Direction | Function |
|---|---|---|
| clk_ref | input | reference clock, 32 MHz in the product |
| rst_n | input | reset, active low, asserted asynchronously and released through a synchroniser in each domain |
| start | input | a rising edge starts a search, and a new one during a search restarts it |
| fb_clk | input | VCO / 16, asynchronous to clk_ref, at most 209.3 MHz |
| target[TARGET_BITS-1:0] | input | fb_clk edges (rising and falling) expected over the fine window, round(2 f WINDOW_FINE / (16 f_ref)); 1220 for 2.44 GHz |
| band[2:0] | output | to band0..band2 of the VCO |
| hold | output | high while searching, when the loop filter must hold Vtune at 0.6 V |
| done | output | the search has ended and band is valid; rises once per search and stays high until the next start |
| out_of_range | output | the target lies beyond an end of the plane, and band is the nearer end code |

After reset, band is 3, and hold, done and out_of_range are low. A start held high through
reset does not begin a search. target is captured at the start edge.

## Parameters

| Parameter | Default | Meaning |
|---|---|---|
| WINDOW_COARSE | 16 | clk_ref cycles of a coarse count |
| WINDOW_FINE | 128 | clk_ref cycles of a fine count; WINDOW_FINE / WINDOW_COARSE must be a power of two |
| SETTLE_CYCLES | 5 | clk_ref cycles after a band change before counting, 156 ns at 32 MHz against the VCO's 150 ns |
| ACK_TIMEOUT | 8 | clk_ref cycles allowed for the acknowledge to rise or fall before a count is taken as 0 |
| COUNT_BITS | 12 | width of each edge counter, which saturates |
| TARGET_BITS | 12 | width of target |

The acknowledge follows the gate within 3 fb_clk cycles and 3 clk_ref cycles, under
4 clk_ref cycles at the lowest fb_clk of 130 MHz. At a faster clk_ref, SETTLE_CYCLES and
ACK_TIMEOUT must be scaled to keep 150 ns and that round trip.

## Search

Each measurement sets band, waits SETTLE_CYCLES, raises the gate for WINDOW_COARSE or
WINDOW_FINE cycles and reads the edge count once the acknowledge has fallen. A coarse count is
multiplied by WINDOW_FINE / WINDOW_COARSE. A target lies above the boundary toward the next
higher band when target x 65536 > n x (65536 + UP[c]), and below the boundary toward the next
lower band when target x 65536 < n x (65536 - DOWN[c]).

1. A binary search over codes 0 to 7 with three coarse counts, each at c = (low + high + 1) / 2,
   sets high = c - 1 when the target is above UP[c] and low = c otherwise. It ends at c0 = low.
2. A fine count at c0 moves the result one code up (c0 - 1) when the target is above UP[c0], or
   else one code down (c0 + 1) when it is below DOWN[c0].
3. At code 0 or 7, out_of_range is taken from a fine count there (the count of step 2 when the
   code did not move): at 0 it is set above END_UP, and at 7 below END_DOWN.
4. band takes the result, and after SETTLE_CYCLES hold falls and done rises.

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| UP (Q0.16) | | 605 | 577 | 551 | 528 | 505 | 486 | 467 |
| DOWN (Q0.16) | 963 | 921 | 883 | 848 | 815 | 785 | 758 | |

END_UP is 834 and END_DOWN 843. The ratios come from the model fits at tt, slow and fast, each at
the middle of the range that keeps both neighbouring bands within Vtune 0.2 to 1.0 V at all
three corners. The test is evaluated as (target - n) x 65536 against n x ratio, which is exact and
needs a count by 10-bit multiplier only. A search takes 6.9 us, or 11.1 us when a further fine
count is needed at an end code.

## Clock domain crossing

The crossing is a count that stops before it is read. The gate, a clk_ref flop, enters the
fb_clk domain through two flops on the rising edge for the rising counter and through two flops
on the falling edge for the falling counter, so the two windows are quantised apart and their
sum resolves half an fb_clk cycle. Each counter restarts at 1 on its first edge with its gate
high and holds after the gate falls. The rising side's gate, delayed one more edge, returns
through two clk_ref flops as the acknowledge, and it falls only after both counters have
stopped. count_rise and count_fall are then added and registered in clk_ref. If fb_clk stops,
the acknowledge does not move and the count is taken as 0, so the search still ends with done.

The flow must treat these paths as asynchronous: gate to both synchronisers' first flops,
ack to its synchroniser, rst_n to the reset synchronisers, and count_rise and count_fall
through the adder to the count register, which is quasi-static. The falling-edge flops release
from the reset synchroniser half an fb_clk cycle after the rising edge that releases it.

## Verification

`rtl/tb/alcora_band_select_tb.sv` runs the search around `model/alcora_vco.sv` with a fitted
corner's parameters, a behavioural divide-by-16 from a seeded count and clk_ref at 32 MHz from a
seeded phase. The reach of the chosen band at Vtune 0.2 and 1.0 V comes from a second, disabled
model instance, and the Vtune that reaches the target from bisection on it. `rtl/search.py`
compiles it in Icarus or Verilator, judges every row again from `frequency()` in
`benches/model.py` and fails on any disagreement. `python3 rtl/search.py` runs 2.400 to
2.480 GHz in 1 MHz steps at the three corners in both simulators.

| Figure | tt | slow | fast |
|---|---|---|---|
| targets that the chosen band cannot reach within Vtune 0.2 to 1.0 V | 0 | 0 | 0 |
| least Vtune margin to 0.2 or 1.0 V (V) | 0.116 | 0.098 | 0.071 |
| target at the least margin (MHz) | 2424 | 2431 | 2437 |
| longest search (us) | 6.891 | 6.891 | 6.922 |
| rows that differ between Icarus and Verilator | 0 | 0 | 0 |

The logic bench, `benches/logic.py`, runs `rtl/tb/alcora_band_logic_tb.sv` in Icarus on the band
tables in `tests/cases/band_tables/`, where an oscillator runs each code at its frequency at
Vtune 0.6 V. It searches for both edges of every overlap of every table, for the targets in
`targets.csv` (beyond each end, in a gap, with fb_clk stopped) and for 2.400 to 2.480 GHz on the
tt table. It restarts a search with a second start or a reset at eight points of a first search,
and counts the output bits that are unknown after reset with the inputs unknown and with them
drawn.

| Figure | Value |
|---|---|
| nominal_misses, tt table | 0 |
| restart_failures, of 16 | 0 |
| reset_unknowns | 0 |
| case_misses, of 106 | 2 |
| longest_search_us | 11.141 |

The two case misses are the edges beside the gap table's gap between codes 4 and 5. The fixed
ratios place the boundary inside the gap, so code 4's bottom edge selects code 5 and code 5's
top edge selects code 4.
