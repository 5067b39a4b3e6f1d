"""Short kit runs"""

from veralo import spice

TYPICAL = spice.Corner("tt", "nom", "nom", 27.0)


def test_operating_point_takes_the_body_bias():
    print("nfet 10 um at 20 uA: threshold with the source 0.3 V above the body, and with none")
    flat = spice.operating_point("n", 10.0, 0.35, 2, 20e-6, 0.3, 0.0, TYPICAL)
    raised = spice.operating_point("n", 10.0, 0.35, 2, 20e-6, 0.3, 0.3, TYPICAL)
    print(f"vth {flat['vth']:.4f} V at VSB 0, {raised['vth']:.4f} V at VSB 0.3 V")
    assert raised["vth"] > flat["vth"] + 0.02
