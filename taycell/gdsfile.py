"""Stream-format helpers for the GDS that Magic writes."""

import struct

from taycell.errors import ToolError

BGNLIB = 0x01
BGNSTR = 0x05
ENDLIB = 0x04


def zero_dates(path):
    """Zero the creation and modification dates of the library and of every structure.

    Magic stamps the write time into BGNLIB and BGNSTR even with `gds nodatestamp`, so two builds of
    the same source would differ in those bytes alone.
    """
    data = bytearray(path.read_bytes())
    offset = 0
    while offset < len(data):
        if offset + 4 > len(data):
            raise ToolError(f"{path} ends inside a record header")
        length, kind = struct.unpack_from(">HB", data, offset)
        if length < 4 or offset + length > len(data):
            raise ToolError(f"{path} has a record of length {length} at byte {offset}")
        if kind in (BGNLIB, BGNSTR):
            data[offset + 4:offset + length] = bytes(length - 4)
        offset += length
        if kind == ENDLIB:
            break
    path.write_bytes(bytes(data))
