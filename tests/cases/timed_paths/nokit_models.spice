* Test input: a model library whose only section is nokit, so that section tt is missing
.lib nokit
.endl nokit
