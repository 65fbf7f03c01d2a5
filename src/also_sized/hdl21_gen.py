import argparse
import io
import sys
from importlib import metadata

from . import netlist

# sky130-hdl21's names of the kit devices the records use
MOS = {"pfet_01v8_lvt": "PMOS_1p8V_LOW", "nfet_01v8_lvt": "NMOS_1p8V_LOW", "pfet_01v8": "PMOS_1p8V_STD",
       "nfet_01v8": "NMOS_1p8V_STD", "nfet_03v3_nvt": "NMOS_3p3V_NAT"}
CAPACITORS = {"cap_mim_m3_1": "MIM_M3"}
RESISTORS = {"res_high_po_0p35": "PP_PREC_0p35"}


def versions():
    return {name: metadata.version(name) for name in ("hdl21", "sky130-hdl21")}


_DIODES = {}


def diode(kind_name):
    """The kit's diode as an external subcircuit, because sky130-hdl21 writes its diodes as D elements
    and the kit defines them as subcircuits."""
    import hdl21 as h

    if kind_name not in _DIODES:
        @h.paramclass
        class DiodeParams:
            area = h.Param(dtype=float, desc="junction area in um2")
            perim = h.Param(dtype=float, desc="junction perimeter in um")

        model = h.ExternalModule(name=netlist.KIT_PREFIX + netlist.DIODES[kind_name], desc=kind_name,
                                 port_list=[h.Inout(name="anode"), h.Inout(name="cathode")], paramtype=DiodeParams)
        _DIODES[kind_name] = (model, DiodeParams)
    return _DIODES[kind_name]


def build(record):
    """The cell as an Hdl21 module: one instance a finger with nf = 1, named NAME_INDEX."""
    import hdl21 as h
    import sky130_hdl21
    from sky130_hdl21 import primitives

    module = h.Module(name=record["cell"])
    nets = {}

    def net(name):
        if name not in nets:
            made = h.Port(name=name) if name in record["ports"] else h.Signal(name=name)
            nets[name] = module.add(made)
        return nets[name]

    for port in record["ports"]:
        net(port)
    for device in record["devices"]:
        kind, kind_name = netlist.device_kind(device), device["type"]
        if kind == "mos":
            model = getattr(primitives, MOS[kind_name])
            shape = netlist.diffusion(device["w"])
            params = sky130_hdl21.Sky130MosParams(w=device["w"], l=device["l"], nf=1, ad=shape["ad"],
                                                  As=shape["as"], pd=shape["pd"], ps=shape["ps"],
                                                  nrd=shape["nrd"], nrs=shape["nrs"])
            for index in range(device.get("fingers", 1)):
                module.add(model(params)(d=net(device["d"]), g=net(device["g"]), s=net(device["s"]),
                                         b=net(device["b"])), name=f"{device['name']}_{index}")
        elif kind == "diode":
            model, params = diode(kind_name)
            module.add(model(params(area=device["area"], perim=device["perim"]))(anode=net(device["anode"]),
                                                                                cathode=net(device["cathode"])),
                       name=device["name"])
        elif kind == "cap":
            model = getattr(primitives, CAPACITORS[kind_name])
            params = sky130_hdl21.Sky130MimParams(w=device["w"], l=device["l"])
            module.add(model(params)(p=net(device["top"]), n=net(device["bottom"])), name=device["name"])
        else:
            model = getattr(primitives, RESISTORS[kind_name])
            params = sky130_hdl21.Sky130PrecResParams(l=device["l"])
            module.add(model(params)(p=net(device["r0"]), n=net(device["r1"]), b=net(device["b"])),
                       name=device["name"])
    return module


def render(record, source):
    import hdl21 as h

    found = versions()
    text = io.StringIO()
    h.netlist(build(record), text, fmt="spice")
    return (f"* {record['cell']} from {source} by the Hdl21 generator (hdl21 {found['hdl21']}, sky130-hdl21 "
            f"{found['sky130-hdl21']}); edit the JSON, not this file\n" + text.getvalue())


def main(argv=None):
    parser = argparse.ArgumentParser(prog="also_sized.hdl21_gen")
    parser.add_argument("record")
    parser.add_argument("-o", "--output")
    args = parser.parse_args(argv)
    try:
        record = netlist.load(args.record)
    except netlist.SizingError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    try:
        text = render(record, args.record)
    except ImportError as error:
        print(f"error: the Hdl21 generator cannot import {error.name}", file=sys.stderr)
        return 3
    except Exception as error:  # any failure of Hdl21 itself ends in one line; the caller falls back
        print(f"error: the Hdl21 generator failed: {type(error).__name__}: {str(error).splitlines()[0] if str(error) else ''}",
              file=sys.stderr)
        return 2
    netlist.write(text, args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
