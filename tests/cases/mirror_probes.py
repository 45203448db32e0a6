# ------------------------------------------------------------------
# mirror_probes.py  Writes the planted mirror probe files
# ------------------------------------------------------------------
#
# Run from the project root: python3 tests/cases/mirror_probes.py

NETS = {"D": "c e b e e e", "R": "c ref b ref e e", "O": "c out b ref e e"}
ROW = "D O R O O R O D".split()


def write(name, roles, comment, dx=None, dy=None):
    dx = dx or {}
    dy = dy or {}
    lines = [f"# written by tests/cases/mirror_probes.py: {comment}"]
    for index, role in enumerate(roles):
        x1 = 10 * index + dx.get(index, 0.0)
        y1 = dy.get(index, 0.0)
        lines.append(f"device {role.lower()}{index} {x1:.3f} {y1:.3f} {x1 + 8:.3f} {y1 + 7:.3f} {NETS[role]}")
    with open(f"tests/cases/{name}.probe", "w") as handle:
        handle.write("\n".join(lines) + "\n")


write("mirror_row", ROW, "ratio 2 row D O R O O R O D at 10 um pitch")
write("mirror_shift_x_inside", ROW, "o6 16 nm right, O centroid 4 nm off along x", dx={6: 0.016})
write("mirror_shift_x_past", ROW, "o6 20 nm right, O centroid 5 nm off along x", dx={6: 0.020})
write("mirror_shift_y_past", ROW, "r5 10 nm up, R centroid 5 nm off along y", dy={5: 0.010})
write("mirror_shift_xy_past", ROW, "o6 16 nm right, r5 10 nm up: 4 nm along x, 5 nm along y",
      dx={6: 0.016}, dy={5: 0.010})
write("mirror_shift_yx_past", ROW, "o6 20 nm right, r5 8 nm up: 5 nm along x, 4 nm along y",
      dx={6: 0.020}, dy={5: 0.008})
write("mirror_end_right", "D O R O O R D O".split(), "an output unit at the right end")
write("mirror_end_left", "R O D O O D O R".split(), "reference units at both ends")
write("mirror_no_reference", "D O O O O O O D".split(), "no reference unit")
