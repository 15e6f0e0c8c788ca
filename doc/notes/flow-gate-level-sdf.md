# Flow: the first gate-level run took almost none of its SDF

The gate-level case runs the routed netlist of the flow bench in Icarus with the delays of the slow or the fast corner, and compares its outputs with the RTL's (tests/gate). The first run at slow with fb 100 ps late ran to its end, but its log held about 2,900 SDF errors and 900 VPI errors, and Icarus gave up on the file with `Invalid DELAYFILE format`. The testbench measured 108 ps from the ref edge to the `sample` output, where the annotated netlist takes 1151 ps. A case that only counted mismatches would have compared the RTL with a netlist that had almost no delays.

Four things in the flow's files stopped Icarus:

| Icarus message | cause | fix in tests/gate/annotate.py |
|---|---|---|
| `Submodule control in port path not found` | The flow keeps the RTL hierarchy in escaped names such as `control.conversions[3]$_DFFE_PN0P_`, and Icarus splits an SDF name at every dot, escaped or not. | Every escaped identifier gets a plain name (`control_conversions_3___DFFE_PN0P_`), the same in the netlist and in both SDF files. |
| `Invalid/malformed INTERCONNECT` at the `hold` output | Icarus reads SDF keywords in any case, so the port `hold` reads as the HOLD timing check. | Ports named like a keyword are escaped (`\hold`) in the INTERCONNECT entries. |
| `Invalid/malformed COND` | Icarus cannot parse a condition with `&`, and it ignores every COND entry anyway. | The conditional arcs are removed. OpenSTA writes an unconditional arc of the same ports beside each one, and the script fails if one is missing. |
| `Submodule ANTENNA_1 in port path not found` | The flow's netlist leaves out the antenna diodes, but the SDF keeps their wires. | Interconnects to instances outside the netlist are dropped, and the script fails if the SDF has a cell for such an instance. |

With these changes Icarus reports nothing but the `TIMINGCHECK not supported` warning of each flip-flop, and the clock-to-sample delay is 1151 ps at slow and 506 ps at fast. The case now fails on any other message from the build or the run, and on a clock-to-output delay under 50 ps, so an SDF that was not taken can no longer pass as a clean result.

Two limits of Icarus remain. It applies no timing checks, so a setup or hold violation never turns into X. It shows up only as a value captured on the other side of the clock edge, which is what we compare against the RTL. The kit's cell models also run at 10 ps precision, which would round every annotated delay, so the case simulates copies set to 1 ps.

## The gain launched on the rising edge again

To see whether the case catches the fault of R11, the gain launch in `lms` was moved back to the rising edge of ref (tests/faults/lms_gain_rising_edge.patch) and the whole flow bench was run on a patched copy. The flow still met timing: `route_violations = 0`, `setup_slack_ns = 0.083` and `hold_slack_ns = 0.058`. This is because it times ref and fb at zero phase, and the hold repair covered the same-edge crossing. The gate-level case counted 105 differing samples at each corner with fb 100 ps late, and none with fb early, so `gate_level_failures = 210`. The first was the DTC code of fb cycle 185, 0x54 against the RTL's 0x55. With fb 100 ps late the RTL takes the new gain on that edge, while in the routed logic the gain arrives after the fb edge, so the code is one cycle behind. With fb early, both take the gain one cycle later, so they agree.
