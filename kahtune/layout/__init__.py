from kahtune.layout.floorplan import floorplan

__all__ = ["floorplan"]
