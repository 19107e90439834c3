setattr -set keep 1 w:isolate
