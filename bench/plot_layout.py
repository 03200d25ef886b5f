#!/usr/bin/env python3
# Routed logic picture

import argparse
import datetime
import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RESULTS = "results/asap7/novrlm/base"
CAPTION_LAYER = (255, 0)
METALS = [(19, "M1", 0x606060), (20, "M2", 0x3070ff), (30, "M3", 0x30c030), (40, "M4", 0xe0c020),
          (50, "M5", 0xff6030), (60, "M6", 0xd040d0), (70, "M7", 0x40e0e0)]


def run_name(gds):
    run = os.path.dirname(os.path.dirname(os.path.dirname(os.path.dirname(os.path.dirname(gds)))))
    stamp = datetime.datetime.fromtimestamp(os.path.getmtime(gds), datetime.timezone.utc)
    return f"{os.path.relpath(run, ROOT)}, {stamp:%Y-%m-%d %H:%M} UTC"


def add_caption(layout, top, text):
    box = top.bbox()
    generator = db.TextGenerator.default_generator()
    glyphs = generator.text(text, layout.dbu, 1.0)
    scale = 0.95 * box.width() / max(glyphs.bbox().width(), 1)
    glyphs = glyphs.transformed(db.ICplxTrans(scale))
    glyphs.move(box.left - glyphs.bbox().left, box.bottom - 2 * glyphs.bbox().height() - glyphs.bbox().top)
    top.shapes(layout.layer(*CAPTION_LAYER)).insert(glyphs)


def add_layer(view, source, color, dither):
    node = lay.LayerPropertiesNode()
    node.source = source
    node.fill_color = node.frame_color = color
    node.dither_pattern = dither
    view.insert_layer(view.end_layers(), node)


def main():
    parser = argparse.ArgumentParser(description="Draw the routed logic to a PNG")
    parser.add_argument("--work", default=os.path.join(ROOT, "build/flow"),
                        help="flow run folder (WORK_HOME)")
    parser.add_argument("--run", help="run name for the caption (default: folder and date)")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc/logic_layout.png"))
    parser.add_argument("--pixels", type=int, default=900)
    args = parser.parse_args()

    # Read the streamed layout
    gds = os.path.join(args.work, RESULTS, "6_final.gds")
    if not os.path.isfile(gds):
        sys.exit(f"plot_layout: missing {gds}")
    print(f"plot_layout: reading {gds}")
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    width_um = top.bbox().width() * layout.dbu
    height_um = top.bbox().height() * layout.dbu

    # Label the picture with the run
    run = args.run or run_name(gds)
    add_caption(layout, top, f"{top.name}, ORFS asap7, {width_um:.1f} x {height_um:.1f} um, run {run}")

    # Draw the metals and the caption
    view = lay.LayoutView()
    view.show_layout(layout, False)
    view.clear_layers()
    for number, _, color in METALS:
        add_layer(view, f"{number}/0@1", color, 1 if number == 19 else 5)
    add_layer(view, f"{CAPTION_LAYER[0]}/{CAPTION_LAYER[1]}@1", 0xFFFFFF, 0)
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image_with_options(args.out, args.pixels, args.pixels, 0, 0, 0, db.DBox(), False)
    print(f"plot_layout: wrote {args.out} ({os.path.getsize(args.out) // 1024} kB)")


if __name__ == "__main__":
    main()
