# ----------------------------------------------------------------------------
# capacitors.py : MiM capacitors between metal3 and metal4
# ----------------------------------------------------------------------------

MIM_METAL3  = 200   # metal3 plate beyond the capacitor
MIM_CONTACT = 200   # mimcc inside the capacitor


def mim(canvas, x, y, width, length, margins=(0, 0, 0, 0)):
    """A MiM capacitor with its plate's lower left corner at (x, y); margins widen the metal3 plate."""
    canvas.box("mimcap", x, y, x + width, y + length)
    canvas.box("mimcc", x + MIM_CONTACT, y + MIM_CONTACT, x + width - MIM_CONTACT, y + length - MIM_CONTACT)
    top = (x + MIM_CONTACT - 5, y + MIM_CONTACT - 5, x + width - MIM_CONTACT + 5, y + length - MIM_CONTACT + 5)
    canvas.box("m4", *top)
    left, bottom, right, upper = margins
    plate = (x - MIM_METAL3 - left, y - MIM_METAL3 - bottom, x + width + MIM_METAL3 + right, y + length + MIM_METAL3 + upper)
    canvas.box("m3", *plate)
    return top, plate
