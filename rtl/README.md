# tx_core

tx_core is the transmitter's synthesised logic. It runs on ck2 (2 GHz) alone and takes a word every fourth cycle from its own word counter, so the dividers that make ck2 need no reset. It serialises a 32-bit word to d[7:0], generates PRBS7 and PRBS31, holds the registers, steps the bring-up sequence, runs the DCC loop and applies the far end's coefficient requests. Each module is in its own file: ser32to8, prbs, regs, seq, dcc_ctrl, coef_handler and reset_sync.

The chip reset rst_n is asserted asynchronously and released through a two-flop synchroniser, so every flop and every output takes its reset value at once and leaves it on the second ck2 edge after rst_n rises. The comparator decision and the far end's inputs are registered once on entry.

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| ck2 | in | 1 | 2 GHz clock from the dividers |
| rst_n | in | 1 | chip reset, low active, asynchronous |
| word | in | 32 | core word, bit 0 sent first, sampled two ck2 cycles after word_clk rises |
| word_clk | out | 1 | word clock forwarded to the core, 500 MHz, high for two ck2 cycles |
| d | out | 8 | byte to ser8to2, d[0] sent first (an even bit) |
| bias_en | out | 1 | bias enable, high from the bias step on |
| trim | out | 6 | DCC trim, 32 is no correction |
| ost | out | 6 | comparator offset trim, 32 is the middle |
| swap | out | 1 | duty detector exchanges its inputs |
| tie | out | 1 | both comparator inputs on one filtered pad (the analog port "short") |
| strobe | out | 1 | comparator clock, the comparator decides on its rising edge |
| decision | in | 1 | comparator's latched decision |
| pre | out | 4 | pre-cursor code |
| post | out | 6 | post-cursor code |
| request_valid | in | 1 | the far end sends a request this cycle |
| pre_request | in | 2 | 01 increment, 10 decrement, 00 or 11 hold |
| post_request | in | 2 | as pre_request |
| done | in | 1 | the far end declares training done |
| pre_updated, post_updated | out | 1 each | the last request moved the code |
| pre_at_minimum, post_at_minimum | out | 1 each | the last request asked for a decrement at code 0 |
| pre_at_maximum, post_at_maximum | out | 1 each | the last request asked for an increment that the limits refuse |
| register_address | in | 4 | register port address |
| register_write | in | 1 | writes register_write_data at the next ck2 edge |
| register_write_data | in | 8 | write data |
| register_read_data | out | 8 | data of register_address, one cycle later |
| state | out | 4 | sequencer state, bit 3 set in a failure state |

## Data path

The word counter marks the last cycle of every word. At that edge ser32to8 loads the selected word, drives its low byte on d and shifts the other three out in the next three cycles. prbs advances both generators by 32 bits on every word, from all-ones seeds, so the first bits after reset are those of the Fibonacci registers of x^7 + x^6 + 1 and x^31 + x^28 + 1 started with all ones. The generated word is registered a word ahead of the serialiser, and the pattern selection is registered too, so a change of pattern reaches d within four words. During the DCC steps d carries 1010 (d = 8'h55) or 0101 (d = 8'hAA) as dcc_ctrl asks. At all other times the pattern register selects the core word, PRBS7, PRBS31 or 1010.

## Sequence

Writing 1 to control starts the sequence, which runs once after every reset. Each step that waits on the analog side or the far end has a time-out, counted in units of 4096 ck2 cycles from its entry, that ends in its own failure state at most four cycles after the count is reached. A failure state is left only by reset. A time-out register of 0 fails its step at once.

| State | Code | Outputs and action | Ends |
|---|---|---|---|
| idle | 0 | codes 0, trim and ost 32, bias off | start |
| bias | 1 | bias_en high | after 512 cycles |
| offset | 2 | comparator offset null with tie high | complete, or offset_fail |
| dcc | 3 | DCC calibration at pre 0 and post 0 | complete, or dcc_fail |
| training | 4 | far-end requests applied | a rising done, or training_fail |
| recal | 5 | DCC calibration at the trained codes | complete, or recal_fail |
| mission | 6 | codes and trims held | reset |
| offset_fail | 10 | | reset |
| dcc_fail | 11 | | reset |
| training_fail | 12 | | reset |
| recal_fail | 13 | | reset |

Training ends only on a done that rises inside the training step. A done left asserted from an earlier training does not end it, so the far end must be told to restart its training when state enters training.

## DCC loop

Every decision is taken the same way. After the controls change, dcc_ctrl waits 4·settle + 16 cycles, raises strobe for two cycles and reads the decision three cycles after strobe falls. The sixteen extra cycles cover the pattern's path to d. The settle register must cover ten time constants of the detector's slower pole (detector_settle_cycles in the model's parameters).

The offset null reads the comparator with its inputs tied at ost 0 and at ost 63. Equal decisions mean that the offset is beyond the trim, and the step fails. Otherwise the search starts at ost 32 and steps towards the code whose end decision differs from its own, and it stops at the first turn.

The DCC calibration reads the decision on 1010 at trim 0 and at trim 63 in the same way, which gives the sign of the loop, and fails on equal decisions. Four bang-bang searches follow, on 1010 straight, 1010 swapped, 0101 straight and 0101 swapped. The first starts at trim 32, and each of the others starts where the previous one ended. A search ends at its fourth turn of the decision, and the trims at which the decision turned are summed over all four searches. The trim is set to (sum + 8) / 16, the rounded mean of the four dither centres. A search that steps onto trim 0 or 63 fails the calibration. Pulse-width distortion reads with opposite signs on 1010 and 0101, and the comparator's remaining offset with opposite signs straight and swapped, so both cancel in the mean.

## Coefficient handler

In the training step a valid request is decided at the next edge and applied, with its answers, at the edge after. A request that arrives in the cycle after a taken one is ignored and not answered, so the far end must space its requests at least two cycles apart. An increment is refused when the code is at its limit register or when the new codes would give 3·pre + 2·post > 140 (pre plus post above 3.5 mA). The pre request is decided first and post is checked against the new pre. A decrement is refused at code 0. The answers hold until the next request is applied. Outside training the requests are ignored and the codes do not move, and a request taken in the last cycle of training is dropped.

## Registers

| Address | Name | Access | Reset | Bits |
|---|---|---|---|---|
| 0 | control | read/write | 0 | [0] start |
| 1 | pattern | read/write | 1 | [1:0] 0 core word, 1 PRBS7, 2 PRBS31, 3 1010 |
| 2 | settle | read/write | 64 | [7:0] decision wait in units of 4 cycles |
| 3 | pre_limit | read/write | 15 | [3:0] highest pre code |
| 4 | post_limit | read/write | 63 | [5:0] highest post code |
| 5 | calibration_timeout | read/write | 32 | [7:0] offset, dcc and recal time-out, units of 4096 cycles |
| 6 | training_timeout | read/write | 255 | [7:0] training time-out, units of 4096 cycles |
| 7 | pre | read | 0 | [3:0] |
| 8 | post | read | 0 | [5:0] |
| 9 | trim | read | 32 | [5:0] |
| 10 | ost | read | 32 | [5:0] |
| 11 | state | read | 0 | [3:0] as the state port |
| 12 | failure | read | 0 | [0] the step timed out, [1] a search reached the end of its trim |
| 13 | tap_status | read | 0 | [0] pre updated, [1] pre at minimum, [2] pre at maximum, [3] post updated, [4] post at minimum, [5] post at maximum |

Addresses 14 and 15 read 0. Writes to read-only registers are ignored.
