| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain S21 at 28 GHz, low-band mode | limit | 14.85 | dB | slow | 14.85 | 20.42 | met on the schematic |
| Gain S21 at 39 GHz, high-band mode | limit | 12.48 | dB | slow | 12.48 | 17.9 | met on the schematic |
| Noise figure at 28 GHz, low-band mode | limit | 4.02 | dB | slow | 1.99 | 4.02 | met on the schematic |
| Noise figure at 39 GHz, high-band mode | limit | 4.6 | dB | slow | 1.96 | 4.6 | met on the schematic |
| Highest S11 from 24.25 to 29.5 GHz, low-band mode | limit | -10.09 | dB | fast | -15.81 | -10.09 | met on the schematic |
| Highest S11 from 37 to 43.5 GHz, high-band mode | limit | -11.79 | dB | slow | -15 | -11.79 | met on the schematic |
| Low-band path, S21 at 28 GHz less S21 at 39 GHz | limit | 20 | dB | typ | 20 | 23 | met on the schematic |
| High-band path, S21 at 39 GHz less S21 at 28 GHz | limit | 20 | dB | typ | 20 | 23 | met on the schematic |
| Lowest mu stability factor from 1 to 80 GHz, low-band mode (must stay above 1) | limit | 1.0002 |  | typ | 1.0002 | 1.0002 | met on the schematic |
| Lowest mu stability factor from 1 to 80 GHz, high-band mode (must stay above 1) | limit | 1.0002 |  | typ | 1.0002 | 1.0002 | met on the schematic |
| Supply power at typical, low-band mode | limit | 16.78 | mW | typ | 16.78 | 16.78 | met on the schematic |
| Supply power at typical, high-band mode | limit | 18.11 | mW | typ | 18.11 | 18.11 | met on the schematic |
| Transient gain in both modes above its limit, typical corner | limit | 5.47 | dB | typ | 5.47 | 5.47 | met on the schematic |
| Transient gain in both modes above its limit, every corner | limit | 2.47 | dB | fast | 2.47 | 5.47 | met on the schematic |
| Gain at 28 GHz in every mismatch sample | limit | 18.35 | dB | typ sample 9 | 18.35 | 18.54 | met on the schematic |
| Gain at 39 GHz in every mismatch sample | limit | 15.8 | dB | typ sample 9 | 15.8 | 15.99 | met on the schematic |
| Model gain at 28 GHz less transistor gain, magnitude | limit | 0.35 | dB | typ | 0.35 | 0.35 | met on the schematic |
| Model gain at 39 GHz less transistor gain, magnitude | limit | 0.35 | dB | typ | 0.35 | 0.35 | met on the schematic |
| Input P1dB at 28 GHz, transient | limit | -21.2 | dBm | fast | -21.2 | -20.6 | missed |
| Input P1dB at 39 GHz, transient | limit | -21.6 | dBm | fast | -21.6 | -19.8 | missed |
| IIP3 at 28 GHz, from the model | limit | -8.1 | dBm | typ | -8.1 | -8.1 | met on the schematic |
| IIP3 at 39 GHz, from the model | limit | -7.3 | dBm | typ | -7.3 | -7.3 | met on the schematic |
| Bias settling after the supply ramp, until the supply current stays within 2% | limit | 15.5 | ns | typ | 14 | 15.5 | met on the schematic |
| Bias settling after a band change, until the supply current stays within 2% | limit | 6.05 | ns | fast | 5.3 | 6.05 | met on the schematic |
| Supply current in standby, both band pins low | limit | 0.0837 | mA | typ | 0.0837 | 0.0837 | met on the schematic |
| Highest collector-emitter voltage of an off HBT in any band code, from an operating point, within the model's vce_max | limit | 1.208 | V | typ | 1.208 | 1.208 | met on the schematic |
| Peak of vcc above the supply over power-up and every code change | limit | 34.93 | mV | typ | 34.93 | 34.93 | met on the schematic |
| Highest S11 from 24.25 to 29.5 GHz in every mismatch sample, low-band mode | limit | -9.99 | dB | fast sample 10 | -13.55 | -9.99 | met on the schematic |
| Highest S11 from 37 to 43.5 GHz in every mismatch sample, high-band mode | limit | -12.63 | dB | typ sample 10 | -15.09 | -12.63 | met on the schematic |
| Largest reverse emitter-base voltage of any HBT in every band code at gain states 0 and 8, from an operating point | limit | 0.7398 | V | typ | 0.7398 | 0.7398 | met on the schematic |
| Input P1dB at 28 GHz held to the stretch limit, so that a miss stands on the pending list | limit | -21.2 | dBm | fast | -21.2 | -20.6 | missed, pending |
| Input P1dB at 39 GHz held to the stretch limit, so that a miss stands on the pending list | limit | -21.6 | dBm | fast | -21.6 | -19.8 | missed, pending |
| Largest error of gain states 1 to 8 against state 0 less n dB at 28 GHz, low-band mode | limit | 0.364 | dB | fast | 0.28 | 0.364 | met on the schematic |
| Largest gain-state error at 28 GHz in every mismatch sample, low-band mode | limit | 0.38 | dB | typ sample 10 | 0.19 | 0.38 | met on the schematic |
| Spread of the S21 phase at 28 GHz over the nine gain states, low-band mode | limit | 2.08 | deg | fast | 1.6 | 2.08 | met on the schematic |
| Highest S11 over the low band in any gain state | limit | -9.79 | dB | fast | -15.51 | -9.79 | met on the schematic |
| Highest noise figure at 28 GHz in any gain state, the specification's limit | limit | 5.35 | dB | slow | 3.56 | 5.35 | met on the schematic |
| Highest noise figure at 28 GHz in any gain state held 0.4 dB inside the specification's 5.5 dB, the margin for the input port's protection | limit | 5.35 | dB | slow | 3.56 | 5.35 | missed, pending |
| Change of supply current over the nine gain states, low-band mode | limit | 0.0001 | % | typ | 0.0001 | 0.0001 | met on the schematic |
| Output envelope within 0.1 dB of its final amplitude after a change between states 0 and 8, low-band mode | limit | 8.8 | ns | typ | 8.5 | 8.8 | met on the schematic |
| Largest error of gain states 1 to 8 against state 0 less n dB at 39 GHz, high-band mode | limit | 0.364 | dB | fast | 0.28 | 0.364 | met on the schematic |
| Largest gain-state error at 39 GHz in every mismatch sample, high-band mode | limit | 0.38 | dB | typ sample 10 | 0.19 | 0.38 | met on the schematic |
| Spread of the S21 phase at 39 GHz over the nine gain states, high-band mode | limit | 2.08 | deg | fast | 1.6 | 2.08 | met on the schematic |
| Highest S11 over the high band in any gain state | limit | -11.49 | dB | slow | -14.7 | -11.49 | met on the schematic |
| Highest noise figure at 39 GHz in any gain state, the specification's limit | limit | 5.93 | dB | slow | 3.53 | 5.93 | met on the schematic |
| Highest noise figure at 39 GHz in any gain state held 0.4 dB inside the specification's 6 dB, the margin for the input port's protection | limit | 5.93 | dB | slow | 3.53 | 5.93 | missed, pending |
| Change of supply current over the nine gain states, high-band mode | limit | 0.0001 | % | typ | 0.0001 | 0.0001 | met on the schematic |
| Output envelope within 0.1 dB of its final amplitude after a change between states 0 and 8, high-band mode | limit | 9.45 | ns | typ | 9.15 | 9.45 | met on the schematic |
| Largest magnitude of model gain less transistor gain at 28 GHz over the nine gain states, the model's states from the steering equation | limit | 0.4 | dB | typ | 0.4 | 0.4 | met on the schematic |
| Largest magnitude of model gain less transistor gain at 39 GHz over the nine gain states, the model's states from the steering equation | limit | 0.4 | dB | typ | 0.4 | 0.4 | met on the schematic |
| Decoder testbench failures over all 64 input codes, on the RTL and on its standard-cell netlist | limit | 0 |  | typ | 0 | 0 | met on the schematic |
| Routed decoder, worst setup slack against the 10 ns virtual clock at slow 1.35 V 125 C, 5% derate | limit | 5.13 | ns | typ | 5.13 | 5.13 | met on the schematic |
| Routed decoder, worst hold slack at slow 1.35 V 125 C, 5% derate | limit | 0.0633 | ns | typ | 0.0633 | 0.0633 | met on the schematic |
| Routed decoder, worst setup slack against the 10 ns virtual clock at fast 1.65 V -40 C, 5% derate | limit | 5.618 | ns | typ | 5.618 | 5.618 | met on the schematic |
| Routed decoder, worst hold slack at fast 1.65 V -40 C, 5% derate | limit | 0.0301 | ns | typ | 0.0301 | 0.0301 | met on the schematic |
| Design rule violations left by the detailed router in the routed decoder | limit | 0 |  | typ | 0 | 0 | met on the schematic |
| Nets of the routed decoder that break the antenna rules | limit | 0 |  | typ | 0 | 0 | met on the schematic |
| Standard cells of the routed decoder, port buffers included and fill cells excluded | limit | 21 |  | typ | 21 | 21 | met on the schematic |
