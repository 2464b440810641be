import klayout.db as db

ACTIV = (1, 0)
NSD = (7, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)
STRAY = (63, 63)

layout = db.Layout()
layout.dbu = 0.001


def cell(name):
    return layout.create_cell(name)


def draw(target, layer, x1, y1, x2, y2):
    index = layout.layer(*layer)
    target.shapes(index).insert(db.DBox(x1, y1, x2, y2))


def nplus(target, x1, y1, x2, y2):
    draw(target, ACTIV, x1, y1, x2, y2)
    draw(target, NSD, x1, y1, x2, y2)


def tie(target, x1, y1, x2, y2):
    draw(target, ACTIV, x1, y1, x2, y2)
    draw(target, PSD, x1, y1, x2, y2)


def ring(target, size):
    tie(target, 0.0, 0.0, size, 5.0)
    tie(target, 0.0, size - 5.0, size, size)
    tie(target, 0.0, 5.0, 5.0, size - 5.0)
    tie(target, size - 5.0, 5.0, size, size - 5.0)
    middle = size / 2.0
    nplus(target, middle - 1.0, middle - 1.0, middle + 1.0, middle + 1.0)


def pair(target, layer, wide, narrow, space, run, y=0.0):
    draw(target, layer, 0.0, y, wide, y + run)
    draw(target, layer, wide + space, y, wide + space + narrow, y + run)


# LU.b

# The near edge of N+ sits 17 um from the tie and the far edge 19 um. An N+ area
# inside NWell further out must be ignored.
target = cell("lub_near")
nplus(target, 0.0, 0.0, 2.0, 2.0)
tie(target, 19.0, 0.0, 20.0, 2.0)
draw(target, NWELL, 40.0, -5.0, 50.0, 7.0)
nplus(target, 44.0, 0.0, 46.0, 2.0)

# Near edge at 19 um, far edge at 21 um.
target = cell("lub_far")
nplus(target, 0.0, 0.0, 2.0, 2.0)
tie(target, 21.0, 0.0, 22.0, 2.0)

# The far corner of N+ lies 12 um across and 15 um up from the tie, 19.209 um away.
target = cell("lub_diagonal_near")
nplus(target, 0.0, 0.0, 2.0, 2.0)
tie(target, 12.0, 15.0, 13.0, 16.0)

# The far corner of N+ lies 15 um across and 15 um up from the tie, 21.213 um away.
target = cell("lub_diagonal_far")
nplus(target, 0.0, 0.0, 2.0, 2.0)
tie(target, 15.0, 15.0, 16.0, 16.0)

# N+ areas on either side of one tie, their far edges 19 um out on the left and
# 12 um on the right, then 14 um and 18 um.
target = cell("lub_left_worse")
nplus(target, 11.0, 0.0, 13.0, 2.0)
tie(target, 30.0, 0.0, 31.0, 2.0)
nplus(target, 40.0, 0.0, 43.0, 2.0)

target = cell("lub_right_worse")
nplus(target, 16.0, 0.0, 18.0, 2.0)
tie(target, 30.0, 0.0, 31.0, 2.0)
nplus(target, 47.0, 0.0, 49.0, 2.0)

# P+ inside NWell 3 um away is no tie, the real tie is 21 um away.
target = cell("lub_well_tie")
nplus(target, 0.0, 0.0, 2.0, 2.0)
draw(target, NWELL, 4.0, -2.0, 8.0, 4.0)
tie(target, 5.0, 0.0, 6.0, 2.0)
tie(target, 21.0, 0.0, 22.0, 2.0)

# Activ without nSD or pSD is N+ as well.
target = cell("lub_bare")
draw(target, ACTIV, 0.0, 0.0, 2.0, 2.0)
tie(target, 21.0, 0.0, 22.0, 2.0)

# Guard rings 5 um wide around an N+ square whose centre is 19 um and 21 um
# from the inner edge.
ring(cell("lub_ring_near"), 48.0)
ring(cell("lub_ring_far"), 52.0)

# Two N+ areas and no tie.
target = cell("lub_untied")
nplus(target, 0.0, 0.0, 2.0, 2.0)
nplus(target, 10.0, 0.0, 12.0, 2.0)

# METAL1 WIDE

# A 0.5 um line with 0.16 um neighbours 5 um long on both sides, the nearer one
# on the right, then on the left.
target = cell("metal1_right_nearer")
draw(target, METAL1, 0.0, 0.0, 0.5, 5.0)
draw(target, METAL1, 0.73, 0.0, 0.89, 5.0)
draw(target, METAL1, -0.42, 0.0, -0.26, 5.0)

target = cell("metal1_left_nearer")
draw(target, METAL1, 0.0, 0.0, 0.5, 5.0)
draw(target, METAL1, 0.77, 0.0, 0.93, 5.0)
draw(target, METAL1, -0.40, 0.0, -0.24, 5.0)

target = cell("metal1_close")
pair(target, METAL1, 0.5, 0.16, 0.21, 5.0)

# Lines of exactly 0.3 um are not wide, and a run of exactly 1 um is not long.
target = cell("metal1_exempt")
pair(target, METAL1, 0.3, 0.3, 0.18, 5.0)
pair(target, METAL1, 0.5, 0.16, 0.2, 1.0, y=10.0)

# METAL2 TO METAL5 WIDE

# A different space on every layer, so a swapped layer shows.
target = cell("metaln_apart")
pair(target, METAL2, 0.5, 0.2, 0.25, 5.0)
pair(target, METAL3, 0.5, 0.2, 0.26, 5.0)
pair(target, METAL4, 0.5, 0.2, 0.27, 5.0)
pair(target, METAL5, 0.5, 0.2, 0.28, 5.0)

target = cell("metaln_close")
pair(target, METAL2, 0.5, 0.2, 0.25, 5.0)
pair(target, METAL3, 0.5, 0.2, 0.23, 5.0)
pair(target, METAL4, 0.5, 0.2, 0.27, 5.0)
pair(target, METAL5, 0.5, 0.2, 0.28, 5.0)

# Lines of exactly 0.39 um, and a run of exactly 1 um.
target = cell("metaln_exempt")
pair(target, METAL2, 0.39, 0.39, 0.21, 5.0)
pair(target, METAL2, 0.5, 0.2, 0.22, 1.0, y=10.0)

# METAL2 TO METAL5 WIDER THAN 10 UM

target = cell("wide10_apart")
pair(target, METAL2, 12.0, 0.2, 0.62, 15.0)

target = cell("wide10_close")
pair(target, METAL5, 12.0, 0.2, 0.58, 15.0)

# A line of exactly 10 um, and a run of 9.5 um beside a 12 um line.
target = cell("wide10_exempt")
pair(target, METAL3, 10.0, 0.2, 0.58, 15.0)
pair(target, METAL4, 12.0, 0.2, 0.58, 9.5)

# TOPMETAL2 WIDE

target = cell("topmetal2_apart")
pair(target, TOPMETAL2, 6.0, 2.0, 5.2, 60.0)

target = cell("topmetal2_close")
pair(target, TOPMETAL2, 6.0, 2.0, 4.8, 60.0)

# A line of exactly 5 um, and a run of 45 um beside a 6 um line.
target = cell("topmetal2_exempt")
pair(target, TOPMETAL2, 5.0, 2.0, 4.8, 60.0)
pair(target, TOPMETAL2, 6.0, 2.0, 4.8, 45.0, y=100.0)

# BAD INPUT

cell("empty")

# Shapes on a layer that no rule reads.
target = cell("stray")
draw(target, STRAY, 0.0, 0.0, 1.0, 1.0)

layout.write(out)
