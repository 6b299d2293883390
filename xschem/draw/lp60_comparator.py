import pathlib

from schematic import *

HERE = pathlib.Path(__file__).resolve().parent.parent
P = dict(wa="14.8u", wb="10u", lin="0.7u", ng_a=4, ng_b=2)
L = "sg13_lv_nmos"; Pm = "sg13_lv_pmos"
devs = [
    mos("MI1", Pm, "en", "pd_l", "vddl", "vddl", "0.5u", "0.13u", note="pd_l inverter"),
    mos("MI2", L, "en", "pd_l", "gnd", "gnd", "0.5u", "0.13u", note="pd_l inverter"),
    mos("MB0", Pm, "icmp", "icmp", "vddl", "vddl", "2u", "1u", note="bias diode, icmp current"),
    mos("MB1", Pm, "icmp", "en", "vddl", "vddl", "0.5u", "0.13u", note="power-down clamp"),
    mos("MT", Pm, "tail", "icmp", "vddl", "vddl", "2u", "1u", note="tail, 24 uA"),
    mos("MA", Pm, "x", "inp", "tail", "tail", P["wa"], P["lin"], ng=P["ng_a"], note="1.48x wider, 27 mV offset"),
    mos("MB", Pm, "y", "inn", "tail", "tail", P["wb"], P["lin"], ng=P["ng_b"], note="weak inversion"),
    mos("MNY", L, "y", "y", "gnd", "gnd", "2u", "2u", note="load mirror diode"),
    mos("MNX", L, "x", "y", "gnd", "gnd", "2u", "2u", note="load mirror"),
    mos("MXN", L, "x", "pd_l", "gnd", "gnd", "0.5u", "0.13u", note="holds x low in power-down"),
    mos("MCS", L, "o1", "x", "gnd", "gnd", "1u", "0.5u", note="second stage"),
    mos("MPL", Pm, "o1", "icmp", "vddl", "vddl", "2u", "1u", note="second stage load"),
    mos("MON", L, "o1", "pd_l", "gnd", "gnd", "0.5u", "0.13u", note="holds o1 low in power-down"),
    mos("MO1", Pm, "o1b", "o1", "vddl", "vddl", "1u", "0.13u", note="output inverter"),
    mos("MO2", L, "o1b", "o1", "gnd", "gnd", "0.5u", "0.13u", note="output inverter"),
    mos("MO3", Pm, "no", "o1b", "vddl", "vddl", "2u", "0.13u", note="output NOR"),
    mos("MO4", Pm, "out", "pd_l", "no", "vddl", "2u", "0.13u", note="output NOR"),
    mos("MO5", L, "out", "o1b", "gnd", "gnd", "0.5u", "0.13u", note="output NOR"),
    mos("MO6", L, "out", "pd_l", "gnd", "gnd", "0.5u", "0.13u", note="pulls out low in power-down"),
]
write(HERE / "lp60_comparator.sch", ["inp", "inn", "icmp", "pd_l", "out", "vddl", "gnd"], devs)
