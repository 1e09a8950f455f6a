# ----------------------------------------------------------------------------
# plot_routed.py  picture of the routed pll_ctrl block
# ----------------------------------------------------------------------------

import argparse
import os
import shutil
import struct
import subprocess
import sys
import tempfile
import zlib
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
WIDTH = 800

# routing layers and their colours, lowest first
LAYERS = [
    ("M1", 19, 0x808080),
    ("M2", 20, 0x3060ff),
    ("M3", 30, 0x20b040),
    ("M4", 40, 0xe04040),
    ("M5", 50, 0xe0a020),
    ("M6", 60, 0xa040e0),
    ("M7", 70, 0x20c0c0),
]


# ---- Flow settings ---------------------------------------------------------

def flow_settings(names):
    """Values of the flow's make variables for the project's configuration."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise SystemExit("FLOW_HOME is not set")
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}"]
    command += [f"print-{name}" for name in names]
    output = subprocess.run(command, capture_output=True, text=True, check=True).stdout
    values = {}
    for line in output.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            values[name] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise SystemExit(f"the flow gives no {', '.join(missing)}")
    return values


# ---- Routed layout ---------------------------------------------------------

def write_def(database, target):
    script = target.with_suffix(".tcl")
    script.write_text(f"read_db {{{database}}}\nwrite_def {{{target}}}\n")
    subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                   capture_output=True, text=True, check=True)
    if not target.is_file():
        raise SystemExit(f"openroad wrote no {target}")


def render(def_path, settings, output):
    technology = db.Technology()
    technology.load(settings["KLAYOUT_TECH_FILE"])
    options = technology.load_layout_options.dup()
    # The technology's LEF paths count from the DEF's folder, so the kit's
    # LEF files are named in full here.
    options.lefdef_config.lef_files = [settings["TECH_LEF"], settings["SC_LEF"]]
    options.lefdef_config.read_lef_with_def = False
    options.lefdef_config.dbu = 0.001
    for switch in ("produce_net_names", "produce_inst_names", "produce_labels", "produce_cell_outlines"):
        setattr(options.lefdef_config, switch, False)

    layout = db.Layout()
    layout.read(str(def_path), options)
    top = layout.top_cell()

    # Only the routing layers are drawn, flat, so that no cell frame or name
    # hides the wires.
    picture = db.Layout()
    picture.dbu = layout.dbu
    flat = picture.create_cell("pll_ctrl")
    for name, number, colour in LAYERS:
        source = layout.find_layer(number, 0)
        if source is None:
            continue
        target = picture.layer(number, 0)
        flat.shapes(target).insert(db.Region(top.begin_shapes_rec(source)))
    outline = picture.layer(235, 0)
    flat.shapes(outline).insert(top.bbox())

    view = lay.LayoutView()
    view.show_layout(picture, False)
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    view.clear_layers()
    for name, number, colour in LAYERS + [("outline", 235, 0x000000)]:
        node = lay.LayerPropertiesNode()
        node.source = f"{number}/0"
        node.name = name
        node.fill_color = 0xff000000 | colour
        node.frame_color = 0xff000000 | colour
        node.dither_pattern = 1 if name == "outline" else 0
        node.transparent = name != "outline"
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = round(WIDTH * box.height() / box.width())
    view.save_image_with_options(str(output), WIDTH, height, 0, 1, 0, db.DBox(), False)


# ---- Record in the picture ------------------------------------------------

def add_comment(path, text):
    """Puts a tEXt chunk naming the generator and run after the PNG header."""
    data = path.read_bytes()
    if data[:8] != b"\x89PNG\r\n\x1a\n" or data[12:16] != b"IHDR":
        raise SystemExit(f"{path} is not a PNG file")
    header_end = 8 + 8 + struct.unpack(">I", data[8:12])[0] + 4
    body = b"Comment\0" + text.encode("latin-1")
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body))
    path.write_bytes(data[:header_end] + chunk + data[header_end:])


# ---- Command line ----------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench_dir", type=Path, help="folder of a flow bench run kept with FLOW_KEEP=1")
    parser.add_argument("output", type=Path)
    parser.add_argument("--run", required=True, help="name of the run that routed the block, for the record")
    parser.add_argument("--remove", action="store_true", help="delete the kept run folder afterwards")
    arguments = parser.parse_args()

    work = Path((arguments.bench_dir / "run_folder").read_text().strip())
    database = work / "results" / "asap7" / "pll_ctrl" / "base" / "5_route.odb"
    if not database.is_file():
        raise SystemExit(f"no routed database {database}")
    settings = flow_settings(["TECH_LEF", "SC_LEF", "KLAYOUT_TECH_FILE"])

    with tempfile.TemporaryDirectory() as folder:
        def_path = Path(folder) / "pll_ctrl_routed.def"
        write_def(database, def_path)
        render(def_path, settings, arguments.output)
    add_comment(arguments.output, f"Generated by scripts/plot_routed.py from {arguments.run}")
    print(f"{arguments.output}: {arguments.output.stat().st_size} bytes")

    # Only a folder made by the flow bench is removed.
    if arguments.remove and work.name.startswith("pll_ctrl_flow."):
        shutil.rmtree(work)


if __name__ == "__main__":
    sys.exit(main())
