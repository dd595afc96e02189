# Drawn TRANS outline of the npn13G2

# Usage
#
# klayout -b -r tests/geometry/draw_trans.py draws the npn13G2 of the kit's
# own PCell library for each Nx from 1 to 10, with every other parameter at
# its default, and prints one line per Nx on stdout.
#
#   nx=N polygons=K area_um2=A perimeter_um=P
#
# K counts the merged TRANS polygons. Progress goes to stderr. The kit lies
# under $PDK_ROOT, /opt/pdk when unset. The macro exits with 1 and a message
# when the library, the PCell, the TRANS layer or a single TRANS polygon is
# missing. It writes only into a private temporary folder, which it removes.

import os
import shutil
import sys
import tempfile

import pya

PROGRESS = "draw_trans: "
KIT = "ihp-sg13g2"
LIBRARY = "SG13_dev"
CELL = "npn13G2"
LAYER = "TRANS.drawing"
COUNTS = range(1, 11)


# Stop with a message
def fail(message):
    sys.stderr.write(PROGRESS + message + "\n")
    sys.stderr.flush()
    sys.exit(1)


# Report a step
def report(message):
    sys.stderr.write(PROGRESS + message + "\n")
    sys.stderr.flush()


# Draw each Nx and print its record
def main():
    # Find the kit's python folder
    pdk_root = os.environ.get("PDK_ROOT") or "/opt/pdk"
    python_dir = os.path.join(pdk_root, KIT, "libs.tech", "klayout", "python")
    if not os.path.isdir(python_dir):
        fail(f"kit {KIT} has no KLayout python folder at {python_dir}")

    # Load the kit's PCell library
    #
    # Put the kit's folders first on sys.path, where the kit's autorun macro
    # appends them, so that no other copy of the library shadows this kit's.
    sys.path.insert(0, os.path.join(python_dir, "pycell4klayout-api", "source", "python"))
    sys.path.insert(0, python_dir)
    try:
        import sg13g2_pycell_lib
        from cni.tech import Tech
    except Exception as error:
        fail(f"cannot import sg13g2_pycell_lib from {python_dir}: {error!r}")
    module_dir = os.path.realpath(os.path.dirname(sg13g2_pycell_lib.__file__))
    if not module_dir.startswith(os.path.realpath(python_dir) + os.sep):
        fail(f"sg13g2_pycell_lib came from {module_dir}, not from {python_dir}")

    # Find the library and the PCell
    library = pya.Library.library_by_name(LIBRARY)
    if library is None:
        fail(f"library {LIBRARY} is not registered after importing sg13g2_pycell_lib")
    if library.layout().pcell_declaration(CELL) is None:
        fail(f"library {LIBRARY} has no PCell {CELL}")

    # Take the TRANS layer from the kit's own layer map
    #
    # The PCell draws through the same map, which reads sg13g2.lyp or the
    # file that KLAYOUT_LYP_FILE names.
    try:
        layer_number, datatype = Tech.get(LIBRARY).stream_layers()[LAYER]
    except Exception as error:
        fail(f"the layer map of {LIBRARY} has no {LAYER}: {error!r}")
    report(f"{CELL} of {LIBRARY} from {module_dir}, {LAYER} is {layer_number}/{datatype}")

    # Draw each Nx and measure its TRANS outline
    layout = pya.Layout()
    layout.dbu = library.layout().dbu
    dbu = layout.dbu
    for count in COUNTS:
        cell = layout.create_cell(CELL, LIBRARY, {"Nx": count})
        if cell is None:
            fail(f"{CELL} with Nx={count} could not be drawn")
        drawn = cell.pcell_parameters_by_name().get("Nx")
        if drawn != count:
            fail(f"{CELL} asked for Nx={count} was drawn with Nx={drawn!r}")
        layer = layout.find_layer(pya.LayerInfo(layer_number, datatype))
        if layer is None:
            fail(f"{CELL} with Nx={count} has no shape on {LAYER} {layer_number}/{datatype}")
        region = pya.Region(cell.begin_shapes_rec(layer))
        if region.is_empty():
            fail(f"{CELL} with Nx={count} has no shape on {LAYER} {layer_number}/{datatype}")
        merged = region.merged()
        polygons = merged.count()
        if polygons != 1:
            fail(f"{CELL} with Nx={count} has {polygons} merged polygons on {LAYER}, not one")
        area = merged.area() * dbu * dbu
        perimeter = merged.perimeter() * dbu
        print(f"nx={count} polygons={polygons} area_um2={area!r} perimeter_um={perimeter!r}")
        sys.stdout.flush()


# Keep the kit's preprocessed modules in a private folder
#
# The kit writes each preprocessed PCell module under a fixed name in the
# temporary folder and deletes it after loading, so two runs at once could
# load or delete each other's files.
scratch = tempfile.mkdtemp(prefix="draw_trans-")
tempfile.tempdir = scratch
try:
    main()
finally:
    shutil.rmtree(scratch, ignore_errors=True)
