import pathlib

from schematic import *

HERE = pathlib.Path(__file__).resolve().parent.parent
P = dict(
    na=3, nb=24, r1l="20.4u", r1w="2u",
    unit_w="3.9u", unit_l="0.5u",
    vb1_mult=12, rd_l="12u",
    vb2_w="28u", vb2_ng=14, rvb2_l="22u",
    r2_l="178u", ms4_w="10u", ms1_l="0.5u", ms7_w="4u", r3_l="170u",
)

uw, ul = P["unit_w"], P["unit_l"]
def w(mult): return f"{float(uw[:-1]) * mult:g}u"

devs = []
# level shifter
devs += [
    mos("MI1", "sg13_lv_pmos", "en_l", "pd_l", "vddl", "vddl", "1u", "0.13u", note="pd_l inverter"),
    mos("MI2", "sg13_lv_nmos", "en_l", "pd_l", "gnd", "gnd", "0.5u", "0.13u", note="pd_l inverter"),
    mos("ML1", "sg13_hv_nmos", "off_b", "pd_l", "gnd", "gnd", "2u", "0.45u", note="shifter pull-down"),
    mos("ML2", "sg13_hv_nmos", "off_h", "en_l", "gnd", "gnd", "2u", "0.45u", note="shifter pull-down"),
    mos("ML3", "sg13_hv_pmos", "off_b", "off_h", "vdd", "vdd", "0.5u", "1u", note="weak latch, 1.08 V drive"),
    mos("ML4", "sg13_hv_pmos", "off_h", "off_b", "vdd", "vdd", "0.5u", "1u", note="weak latch, 1.08 V drive"),
]
# reference core
devs += [npn(f"QA{i+1}", "vbe", "vbe", "gnd", note="reference unit, 1x side") for i in range(P["na"])]
devs += [npn(f"QB{i+1}", "pg", "vbe", "nr", note="reference unit, 8x side") for i in range(P["nb"])]
devs += [
    res("R1", "nr", "gnd", P["r1w"], P["r1l"], note="R1, sets 20 uA PTAT"),
    mos("MPA", "sg13_hv_pmos", "vbe", "pg", "vdd", "vdd", "20u", "1u", ng=2, note="20 uA, long for matching"),
    mos("MPB", "sg13_hv_pmos", "pg", "pg", "vdd", "vdd", "20u", "1u", ng=2, note="20 uA, long for matching"),
]
# start-up
devs += [
    mos("MS1", "sg13_hv_pmos", "sense", "pg", "vdd", "vdd", "0.5u", P["ms1_l"], note="senses reference current"),
    mos("MS2", "sg13_hv_pmos", "kick", "sense", "vdd", "vdd", "0.5u", "0.45u", note="sense inverter"),
    mos("MS3", "sg13_hv_nmos", "kick", "sense", "gnd", "gnd", "0.5u", "0.45u", note="sense inverter"),
    mos("MS4", "sg13_hv_nmos", "kick_s", "kick", "vbe", "gnd", P["ms4_w"], "0.45u", note="start-up, pg into vbe"),
    mos("MS5", "sg13_hv_nmos", "pg", "off_b", "kick_s", "gnd", P["ms4_w"], "0.45u", note="open in power-down"),
    mos("MS7", "sg13_hv_nmos", "kick_s", "kick", "kick_g", "gnd", P["ms7_w"], "0.45u", note="start-up, pulls pg down"),
    mos("MS8", "sg13_hv_nmos", "kick_g", "en_l", "gnd", "gnd", P["ms7_w"], "0.45u", note="open in power-down"),
    mos("MS6", "sg13_hv_nmos", "sense", "off_h", "gnd", "gnd", "0.5u", "0.45u", note="re-arms start-up"),
]
# Q1 base mirror
devs += [
    mos("MP1", "sg13_hv_pmos", "vb1", "pg", "vdd", "vdd", w(P["vb1_mult"]), ul, ng=P["vb1_mult"], note="PTAT part of vb1 current"),
    npn("QD", "vb1", "vb1", "nd", note="diode, 1/3 of Q1 area"),
    res("RD", "nd", "gnd", "2u", P["rd_l"], note="sets 6 mA in hot Q1"),
    mos("MP6", "sg13_hv_pmos", "ctat", "pg", "vdd", "vdd", w(2), ul, ng=2, note="two mirror units"),
    npn("QW", "ctat", "ctat", "gnd", note="PTAT less VBE/R3"),
    res("R3", "ctat", "gnd", "1u", P["r3_l"], note="sets CTAT share of vb1 current"),
    npn("QW1", "vb1", "ctat", "gnd", note="subtracts QW current"),
    npn("QW2", "vb1", "ctat", "gnd", note="subtracts QW current"),
]
# Q2 base generator
devs += [
    mos("MP2", "sg13_hv_pmos", "n2", "pg", "vdd", "vdd", uw, ul, ng=1, note="mirror unit, 10 uA"),
    mos("MN2D", "sg13_hv_nmos", "n2", "n2", "gnd", "gnd", "2u", "1u", note="sink diode"),
    mos("MN2", "sg13_hv_nmos", "vb2", "n2", "gnd", "gnd", P["vb2_w"], "1u", ng=P["vb2_ng"], note="vb2 sink, 14x"),
    res("RVB2", "vdd", "vb2", "4u", P["rvb2_l"], note="0.22 V drop, RC under 3 ns"),
]
# detector base
devs += [
    mos("MP3", "sg13_hv_pmos", "det_base", "pg", "vdd", "vdd", "10u", "1u", ng=1, note="10 uA, long for matching"),
    res("R2", "det_base", "dbd", "2u", P["r2_l"], note="0.22 V PTAT at 10 uA"),
    npn("QDB", "dbd", "dbd", "gnd", note="matches detector follower"),
]
# detector sink
devs += [
    mos("MP4", "sg13_hv_pmos", "det_sink", "pg", "vdd", "vdd", uw, ul, ng=1, note="mirror unit, 10 uA"),
    mos("MDS", "sg13_lv_nmos", "det_sink", "det_sink", "dss", "gnd", "10u", "1u", ng=2, note="copy of detector sink"),
    mos("MDS2", "sg13_lv_nmos", "dss", "en_l", "gnd", "gnd", "10u", "0.13u", ng=2, note="opens diode in power-down"),
    mos("MDS3", "sg13_lv_pmos", "det_sink", "en_l", "vddl", "vddl", "1u", "0.13u", note="holds sinks on in power-down"),
]
# comparator bias
devs += [
    mos("MP5", "sg13_hv_pmos", "nc", "pg", "vdd", "vdd", w(2.4), ul, note="24 uA"),
    mos("MC1", "sg13_lv_nmos", "nc", "nc", "gnd", "gnd", "24u", "1u", note="sink diode"),
    mos("MC2", "sg13_lv_nmos", "icmp", "nc", "gnd", "gnd", "24u", "1u", note="comparator bias sink"),
    mos("MC3", "sg13_lv_nmos", "nc", "pd_l", "gnd", "gnd", "0.5u", "0.13u", note="power-down clamp"),
]
# power-down clamps
devs += [
    mos("MX1", "sg13_hv_pmos", "pg", "off_b", "vdd", "vdd", "2u", "0.45u", note="power-down clamp"),
    mos("MX2", "sg13_hv_nmos", "vbe", "off_h", "gnd", "gnd", "1u", "0.45u", note="power-down clamp"),
    mos("MX3", "sg13_hv_nmos", "vb1", "off_h", "gnd", "gnd", "1u", "0.45u", note="power-down clamp"),
    mos("MX4", "sg13_hv_nmos", "n2", "off_h", "gnd", "gnd", "1u", "0.45u", note="power-down clamp"),
    mos("MX5", "sg13_hv_nmos", "det_base", "off_h", "gnd", "gnd", "1u", "0.45u", note="power-down clamp"),
]
write(HERE / "lp60_bias.sch",
      ["pd_l", "vb1", "vb2", "det_base", "det_sink", "icmp", "vdd", "vddl", "gnd"], devs)
