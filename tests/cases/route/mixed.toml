# ------------------------------------------------------------------------------
# mixed.toml
# Band, single, split and tied nets in one row
# ------------------------------------------------------------------------------

tracks      = [1, 2, 3, 4, 5, 6, 7]
lane_tracks = [4]
li1_xs      = [0.23, 0.69, 1.15, 1.61, 2.07, 2.53, 2.99, 3.45, 3.91, 4.37, 4.83, 5.29, 5.75, 6.21, 6.67]

# The n and p strips of columns 13 and 15 belong to G and H, whose left ends tie.
terminal = [
    { net = "A", column = 1,  tracks = [1, 2, 3, 4, 5, 6, 7], lane = true  },
    { net = "A", column = 3,  tracks = [1, 2, 3, 4, 5, 6, 7], lane = true  },
    { net = "B", column = 2,  tracks = [1, 2, 3],             lane = false },
    { net = "B", column = 6,  tracks = [1, 2, 3],             lane = false },
    { net = "C", column = 4,  tracks = [3, 4, 5],             lane = true  },
    { net = "C", column = 5,  tracks = [3, 4, 5],             lane = true  },
    { net = "D", column = 7,  tracks = [1, 2],                lane = false },
    { net = "D", column = 9,  tracks = [2, 6],                lane = false },
    { net = "D", column = 11, tracks = [6, 7],                lane = false },
    { net = "E", column = 8,  tracks = [1, 2, 3, 4, 5],       lane = false },
    { net = "E", column = 10, tracks = [1, 2, 3, 4, 5, 6, 7], lane = true  },
    { net = "F", column = 12, tracks = [3, 4, 5],             lane = true  },
    { net = "G", column = 13, tracks = [1, 2, 3],             lane = false },
    { net = "G", column = 15, tracks = [1, 2, 3],             lane = false },
    { net = "H", column = 13, tracks = [5, 6, 7],             lane = false },
    { net = "H", column = 15, tracks = [5, 6, 7],             lane = false },
]

pin = [
    { net = "A", x = 0.23, track = 2 },
    { net = "A", x = 0.69, track = 2 },
    { net = "F", x = 5.29, track = 6 },
]

fixed = [
    { track = 1, x0 = -0.17, x1 = 0.17, net = "rail" },
    { track = 7, x0 = -0.17, x1 = 0.17, net = "rail" },
]

trunk = [
    { net = "A", layer = "li1",  x0 = 0.345, x1 = 1.375, taps = [0.43, 1.29] },
    { net = "B", layer = "met1", track = 1, x0 = 0.715, x1 = 2.725, taps = [0.86, 2.58] },
    { net = "C", layer = "li1",  x0 = 1.635, x1 = 2.235, taps = [1.72, 2.15] },
    { net = "D", layer = "met1", track = 2, x0 = 2.865, x1 = 4.015, taps = [3.01, 3.87] },
    { net = "D", layer = "met1", track = 6, x0 = 3.725, x1 = 4.875, taps = [3.87, 4.73] },
    { net = "E", layer = "met1", track = 1, x0 = 3.295, x1 = 4.445, taps = [3.44, 4.3] },
    { net = "G", layer = "met1", track = 1, x0 = 5.445, x1 = 6.595, taps = [5.59, 6.45] },
    { net = "H", layer = "met1", track = 5, x0 = 5.445, x1 = 6.595, taps = [5.59, 6.45] },
]
