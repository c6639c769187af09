# the buffer's stated static state for its fixtures (the slice template's headroom.<cell>.state)
cml_buf:
  A: 1
