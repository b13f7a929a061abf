# Logic: "comparator unstable" with the crossing within the comparator's noise of a code

## What was seen

On the ss_cold parameters the replica's crossing lies 0.53 mV below code 23 (code 22 reads −8.69 mV; the model bench's tail DAC deck, schematic, at ss_cold on commit 1fcaae1, which `make noisy-params` writes again unchanged), against the model comparator's 0.5 mV rms noise. The logic bench's bring-up cases never put a code that close to the crossing. With the margins shifted so that the lowest code reading 1 reads 0.2 mV, 15 of 20 fixed seeds ended in fault 3, "comparator unstable". At 0.5 mV it was 7 of 20, and with the ss_cold parameters 2 of 20 (`tb/run_logic.py --only noisy` on commit 1fcaae1). A fault holds en low, so the lane sends nothing.

## Cause

The confirmation wanted three agreeing readings at each of the two bracket codes. One disagreeing reading sent the search back to tracking, and a second failed bracket raised the fault. At a code within the noise of the crossing the readings are random, so most starts failed twice, although either code beside the crossing holds the swing. The bench's own typical margins put the codes 2.5 and 8.3 mV from the crossing, five sigma and more, and ngspice's transistor comparator is silent, so no bench had shown it.

## Fix

The confirmation now takes the majority at each code. A code is read three times, and six more times where the three split, so one wrong decision cannot decide it. Noise can split or turn the readings only at the one code within it, because the replica's margin steps by 8.9 to 11.9 mV between the kept code and the one below it (the model bench's tail DAC deck, schematic, at the four corners, and the output stage deck on the extracted stage at the crossings and their samples, CI run on a clean clone of commit 7dae664). The search therefore also reads the code beyond the bracket where both bracket codes read alike, and that code must read settled the other way. Two split codes, or majorities the wrong way round, still fail the bracket, and a second failed bracket still raises "comparator unstable". The code kept is the lowest whose majority reads 1.

The first version judged a code on the cycle its last decision arrived, and the stock flow then missed setup at the slow corner by 2.139 ns, from the registered decision through the count, its compares and the judgement into en. Taking the judgement over a cycle of its own still missed by 1.087 ns, and carrying it out on a further cycle, into the code and the state, by 0.068 ns, on the path from the state into en. Each step now takes a cycle of its own (the decision is counted, the code's readings are summed up, they are judged down to the state that follows, and that is carried out), and the worst setup slack at the slow corner is +0.103 ns, with hold slack +0.305 and +0.115 ns (`make flow`, read by `benches/flow.py`, on commit 94cea45). The four cycles come long before the next decision, which waits a full settling time.

The noisy cases now end in ready at all 60 seeds, with code 14 or 15 at 0.2 mV, code 14 at 0.5 mV and code 23 at ss_cold. The chatter, flips, latency_beyond, nocal and dac_end cases end as the fault table says.

## Runs

Besides the logic bench, a sweep outside the project folder (not committed) ran the RTL of commit 94cea45 and the model, with the bench's own cases, and the sequencer before the fix for the first and last rows:

| Case | Seeds | Before the fix | After the fix |
|---|---|---|---|
| flips (10 % random flips, typical margins) | 200 | 111 ready with code 14, 89 unstable | 185 ready with code 14, 15 unstable |
| noisy, crossing spread evenly over one code, 0.5 mV rms | 200 | | 200 ready, codes 13 to 15, each beside the crossing |
| noisy, crossing spread evenly over one code, 0.71 mV rms | 200 | | 200 ready, codes 13 to 15, each beside the crossing |
| latency_beyond, lowest code reading 1 at 0.2 to 10 mV | 8 | 8 unstable | 7 unstable, and at 0.5 mV ready with code 14 |

No run ended at a code that is not beside the crossing. With decisions read a pulse late and the crossing 0.5 mV from a code, the search can still settle both codes beside the crossing the right way and keep one of them.
