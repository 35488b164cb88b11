name = "garbled"
voc = 1.2
k = [
