"""Floorplan figures of build/layout/bias.gds: bounding box, rails, metal levels, risers and labels."""
import sys
import klayout.db as db

path = sys.argv[1] if len(sys.argv) > 1 else "build/layout/bias.gds"
ly = db.Layout(); ly.read(path)
top = ly.top_cells()[0]
dbu = ly.dbu
box = top.dbbox()
print(f"cell {top.name}: bounding box ({box.left:.3f}, {box.bottom:.3f}) to ({box.right:.3f}, {box.top:.3f}), "
      f"{box.width():.3f} x {box.height():.3f} um, area {box.width() * box.height():.1f} um2")

def region(layer, datatype=0):
    index = ly.find_layer(layer, datatype)
    return db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()

names = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67, "TopMetal1": 126, "TopMetal2": 134,
         "Via4": 66, "TopVia1": 125, "TopVia2": 133}
for name in ("Metal5", "Via4", "TopMetal1", "TopVia1", "TopMetal2", "TopVia2"):
    print(f"{name}: {region(names[name]).count()} shapes")

# rails: Metal1 and Metal2 covering the full width at y 0..2 and 62..64
W = box.width()
for net, (y1, y2) in (("vss", (0, 2)), ("vdd", (box.top - 2, box.top))):
    rail = db.Region(db.Box(round(box.left / dbu), round(y1 / dbu), round(box.right / dbu), round(y2 / dbu)))
    for name in ("Metal1", "Metal2"):
        missing = rail - region(names[name])
        print(f"{net} rail on {name} at y {y1:g} to {y2:g}, x {box.left:g} to {box.right:g}: "
              f"{'covered' if missing.is_empty() else 'NOT covered: ' + str(missing.area() * dbu * dbu) + ' um2 missing'}")

# labels by layer (texts); Magic writes labels on the metal's own layer or a text datatype
labels = {}
for li in ly.layer_indexes():
    info = ly.get_info(li)
    for shape in top.shapes(li).each():
        if shape.is_text():
            labels.setdefault(shape.text.string, []).append((info.layer, info.datatype, shape.text.x * dbu, shape.text.y * dbu))
m4 = region(names["Metal4"])
risers = []
for net in ("en", "enb", "enp", "vbn", "vbnc", "vbp", "vbpc"):
    spots = [s for s in labels.get(net, []) if s[0] == 50]
    if not spots:
        print(f"{net}: no Metal4 label"); continue
    layer, datatype, x, y = spots[0]
    # the Metal4 polygon under the label, and its width at the top edge
    probe = db.Region(db.Box(round(x / dbu) - 1, round(y / dbu) - 1, round(x / dbu) + 1, round(y / dbu) + 1))
    poly = m4.interacting(probe)
    top_slice = poly & db.Region(db.Box(round((x - 2) / dbu), round((box.top - 0.01) / dbu), round((x + 2) / dbu), round(box.top / dbu)))
    b = top_slice.bbox()
    risers.append((b.center().x * dbu, net))
    print(f"{net}: Metal4 label at ({x:.3f}, {y:.3f}); riser at the top edge x {b.left * dbu:.3f} to {b.right * dbu:.3f} "
          f"(width {b.width() * dbu:.3f}), reaches y {poly.bbox().top * dbu:.3f}, starts at y {poly.bbox().bottom * dbu:.3f}")
risers.sort()
gaps = [(b[0] - a[0], a[1], b[1]) for a, b in zip(risers, risers[1:])]
print("riser centres left to right: " + ", ".join(f"{n} {x:.2f}" for x, n in risers))
print(f"closest risers: {min(gaps)[1]} and {min(gaps)[2]}, {min(gaps)[0]:.2f} um apart (centre to centre)")
print(f"left edge to first riser centre {risers[0][0] - box.left:.2f} um, last riser centre to right edge {box.right - risers[-1][0]:.2f} um")
for net in ("vdd", "vss"):
    print(f"{net}: labels " + ", ".join(f"layer {l}/{d} at ({x:.2f}, {y:.2f})" for l, d, x, y in labels.get(net, [])))
inner = sorted(n for n in labels if n not in ("en", "enb", "enp", "vbn", "vbnc", "vbp", "vbpc", "vdd", "vss"))
print("inner net labels: " + " ".join(inner))
